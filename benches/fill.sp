* fill.sp  fev_fill_1 and fev_fill_2 rail current

xfill1 0 vpwr1 fev_fill_1
xfill2 0 vpwr2 fev_fill_2
vpwr1 vpwr1 0 {vdd}
vpwr2 vpwr2 0 {vdd}

* One line per fill, each judged on its own
.control
op
let rail_current_na = abs(i(vpwr1)) * 1e9
echo "rail_current_na = $&rail_current_na"
let rail_current_na = abs(i(vpwr2)) * 1e9
echo "rail_current_na = $&rail_current_na"
.endc

.end
