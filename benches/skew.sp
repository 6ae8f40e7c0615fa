* skew.sp  fev_pufsw_1 path skew and its load sensitivity

.param step_ps  = 0.5
.param extra_af = 5
.csparam step_ps  = {step_ps}
.csparam extra_af = {extra_af}

* At a 0.5 ps step and reltol 1e-5 the skew moves by less than 0.001 ps
* when the step is halved.
.options reltol=1e-5

vpwr vpwr 0 {vdd}

* IT and IB rise at 0.5 ns and fall at 2.5 ns, each through its own driver.
vramp ramp 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 2.5n 0 2.6n {vdd})

*------------------------------------------------------------------------------
* Stages
*------------------------------------------------------------------------------

* Each case has the DUT, its two drivers and the next switch of a chain as
* the load of OT and OB, with C tied like the DUT's. The last two cases carry
* extra_af more on OT.

xdriver_it_c0  ramp it_c0 0 vpwr fev_inv_2
xdriver_ib_c0  ramp ib_c0 0 vpwr fev_inv_2
xdut_c0        it_c0 ib_c0 0 ot_c0 ob_c0 0 vpwr fev_pufsw_1
xnext_c0       ot_c0 ob_c0 0 next_ot_c0 next_ob_c0 0 vpwr fev_pufsw_1

xdriver_it_c1  ramp it_c1 0 vpwr fev_inv_2
xdriver_ib_c1  ramp ib_c1 0 vpwr fev_inv_2
xdut_c1        it_c1 ib_c1 vpwr ot_c1 ob_c1 0 vpwr fev_pufsw_1
xnext_c1       ot_c1 ob_c1 vpwr next_ot_c1 next_ob_c1 0 vpwr fev_pufsw_1

xdriver_it_x0  ramp it_x0 0 vpwr fev_inv_2
xdriver_ib_x0  ramp ib_x0 0 vpwr fev_inv_2
xdut_x0        it_x0 ib_x0 0 ot_x0 ob_x0 0 vpwr fev_pufsw_1
xnext_x0       ot_x0 ob_x0 0 next_ot_x0 next_ob_x0 0 vpwr fev_pufsw_1
cextra_x0      ot_x0 0 {extra_af * 1e-18}

xdriver_it_x1  ramp it_x1 0 vpwr fev_inv_2
xdriver_ib_x1  ramp ib_x1 0 vpwr fev_inv_2
xdut_x1        it_x1 ib_x1 vpwr ot_x1 ob_x1 0 vpwr fev_pufsw_1
xnext_x1       ot_x1 ob_x1 vpwr next_ot_x1 next_ob_x1 0 vpwr fev_pufsw_1
cextra_x1      ot_x1 0 {extra_af * 1e-18}

*------------------------------------------------------------------------------
* Measurement
*------------------------------------------------------------------------------

.control
set num_threads=1
option noinit
let step = step_ps * 1e-12
tran $&step 4.5n

let vdd_now = v(vpwr)[0]
let half    = vdd_now * 0.5
let low     = vdd_now * 0.2
let high    = vdd_now * 0.8
let broken  = 0

* Case, output of the IT path, output of the IB path
set cases = ( c0 ot ob  c1 ob ot  x0 ot ob  x1 ob ot )

let index = 1
let count = $#cases
while index < count
    set case = $cases[$&index]
    let index = index + 1
    set from_it = $cases[$&index]
    let index = index + 1
    set from_ib = $cases[$&index]
    let index = index + 1

    * Output levels
    let output_it = v({$from_it}_{$case})
    let output_ib = v({$from_ib}_{$case})
    let first = output_it[0]
    let last  = output_it[length(output_it) - 1]
    let swing = (vecmax(output_it) gt high) and (vecmin(output_it) lt low) and (abs(last - first) lt low)
    let swing = swing and (vecmax(output_ib) gt high) and (vecmin(output_ib) lt low) and (abs(output_ib[0] - first) lt low)

    if swing eq 0
        let broken = 1
        echo "skew: case $case gives no figure, its outputs do not switch together rail to rail and back"
    else
        unlet it_first it_second ib_first ib_second
        meas tran it_first  trig v(it_{$case}) val=$&half td=0.4n cross=1 targ v({$from_it}_{$case}) val=$&half td=0.4n cross=1
        meas tran it_second trig v(it_{$case}) val=$&half td=2.4n cross=1 targ v({$from_it}_{$case}) val=$&half td=2.4n cross=1
        meas tran ib_first  trig v(ib_{$case}) val=$&half td=0.4n cross=1 targ v({$from_ib}_{$case}) val=$&half td=0.4n cross=1
        meas tran ib_second trig v(ib_{$case}) val=$&half td=2.4n cross=1 targ v({$from_ib}_{$case}) val=$&half td=2.4n cross=1

        * The first output edge rises where the outputs start low.
        let rises_first = first lt half
        let skew_first  = 1e12 * (it_first - ib_first)
        let skew_second = 1e12 * (it_second - ib_second)
        let skew_rise_{$case} = rises_first * skew_first + (1 - rises_first) * skew_second
        let skew_fall_{$case} = (1 - rises_first) * skew_first + rises_first * skew_second
    end
end

if broken eq 0
    let c0_rise = skew_rise_c0
    let c0_fall = skew_fall_c0
    let c1_rise = skew_rise_c1
    let c1_fall = skew_fall_c1
    let largest = max(max(abs(c0_rise), abs(c0_fall)), max(abs(c1_rise), abs(c1_fall)))

    * Extra load on OT slows the IT path at C = 0 and the IB path at C = 1.
    let change = (skew_rise_x0 - c0_rise) + (skew_fall_x0 - c0_fall) - (skew_rise_x1 - c1_rise) - (skew_fall_x1 - c1_fall)
    let sensitivity = change / 4 / extra_af

    echo "fev_pufsw_1_skew_c0_rise_ps = $&c0_rise"
    echo "fev_pufsw_1_skew_c0_fall_ps = $&c0_fall"
    echo "fev_pufsw_1_skew_c1_rise_ps = $&c1_rise"
    echo "fev_pufsw_1_skew_c1_fall_ps = $&c1_fall"
    echo "fev_pufsw_1_skew_abs_ps = $&largest"
    echo "fev_pufsw_1_skew_sensitivity_ps_per_af = $&sensitivity"
    echo "fev_pufsw_1_skew_extra_af = $&extra_af"
    echo "fev_pufsw_1_skew_step_ps = $&step_ps"
end
.endc

.end
