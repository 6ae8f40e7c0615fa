* tap.sp  fev_tap_1 rail current

xtap 0 vpwr fev_tap_1
vpwr vpwr 0 {vdd}

.control
op
let rail_current_na = abs(i(vpwr)) * 1e9
echo "rail_current_na = $&rail_current_na"
.endc

.end
