* balance.sp  Rise and fall delay of each arc at fanout 4

vpwr vpwr 0 {vdd}

* Every combinational driver takes this ramp, so each DUT input rises at
* 0.5 ns and falls at 5.5 ns.
vramp ramp 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 5.5n 0 5.6n {vdd})

* The flop's driver takes ramp_clock instead, so CLK rises at 0.5 ns and
* 5.5 ns and falls at 3 ns and 8 ns. D falls between the edges, so Q rises
* at the first and falls at the second.
vramp_clock ramp_clock 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3n 0 3.1n {vdd} 5.5n {vdd} 5.6n 0 8n 0 8.1n {vdd})
vdata       data       0 pwl(0 {vdd} 4n {vdd} 4.1n 0)

* RESET_B holds Q low for the operating point and is released at once. The
* master then needs about 0.5 ns at ss to take D, and a later release would
* lengthen the first clock to Q delay.
vreset      reset_b    0 pwl(0 0 10p {vdd})

*------------------------------------------------------------------------------
* Fanout-4 loads
*------------------------------------------------------------------------------

.subckt fo4_fev_inv_1_a pin vpwr
x1 pin y1 0 vpwr fev_inv_1
x2 pin y2 0 vpwr fev_inv_1
x3 pin y3 0 vpwr fev_inv_1
x4 pin y4 0 vpwr fev_inv_1
.ends

.subckt fo4_fev_inv_2_a pin vpwr
x1 pin y1 0 vpwr fev_inv_2
x2 pin y2 0 vpwr fev_inv_2
x3 pin y3 0 vpwr fev_inv_2
x4 pin y4 0 vpwr fev_inv_2
.ends

.subckt fo4_fev_buf_4_a pin vpwr
x1 pin out1 0 vpwr fev_buf_4
x2 pin out2 0 vpwr fev_buf_4
x3 pin out3 0 vpwr fev_buf_4
x4 pin out4 0 vpwr fev_buf_4
.ends

.subckt fo4_fev_nand2_1_a pin vpwr
x1 pin 0 y1 0 vpwr fev_nand2_1
x2 pin 0 y2 0 vpwr fev_nand2_1
x3 pin 0 y3 0 vpwr fev_nand2_1
x4 pin 0 y4 0 vpwr fev_nand2_1
.ends

.subckt fo4_fev_nand2_1_en pin vpwr
x1 0 pin y1 0 vpwr fev_nand2_1
x2 0 pin y2 0 vpwr fev_nand2_1
x3 0 pin y3 0 vpwr fev_nand2_1
x4 0 pin y4 0 vpwr fev_nand2_1
.ends

.subckt fo4_fev_pufsw_1_it pin vpwr
x1 pin 0 0 ot1 ob1 0 vpwr fev_pufsw_1
x2 pin 0 0 ot2 ob2 0 vpwr fev_pufsw_1
x3 pin 0 0 ot3 ob3 0 vpwr fev_pufsw_1
x4 pin 0 0 ot4 ob4 0 vpwr fev_pufsw_1
.ends

.subckt fo4_fev_pufsw_1_ib pin vpwr
x1 0 pin 0 ot1 ob1 0 vpwr fev_pufsw_1
x2 0 pin 0 ot2 ob2 0 vpwr fev_pufsw_1
x3 0 pin 0 ot3 ob3 0 vpwr fev_pufsw_1
x4 0 pin 0 ot4 ob4 0 vpwr fev_pufsw_1
.ends

.subckt fo4_fev_pufsw_1_c pin vpwr
x1 0 0 pin ot1 ob1 0 vpwr fev_pufsw_1
x2 0 0 pin ot2 ob2 0 vpwr fev_pufsw_1
x3 0 0 pin ot3 ob3 0 vpwr fev_pufsw_1
x4 0 0 pin ot4 ob4 0 vpwr fev_pufsw_1
.ends

.subckt fo4_fev_dfrtp_1_clk pin vpwr
x1 pin 0 0 q1 0 vpwr fev_dfrtp_1
x2 pin 0 0 q2 0 vpwr fev_dfrtp_1
x3 pin 0 0 q3 0 vpwr fev_dfrtp_1
x4 pin 0 0 q4 0 vpwr fev_dfrtp_1
.ends

*------------------------------------------------------------------------------
* Arcs
*------------------------------------------------------------------------------

* Each arc ARC of CELL has a fev_inv_2 driver into in_CELL_ARC, the DUT with
* its side inputs tied, and its output out_CELL_ARC loaded by four copies of
* the arc's input pin.

* fev_inv_1
xdriver_fev_inv_1_a_y  ramp in_fev_inv_1_a_y 0 vpwr fev_inv_2
xdut_fev_inv_1_a_y     in_fev_inv_1_a_y out_fev_inv_1_a_y 0 vpwr fev_inv_1
xload_fev_inv_1_a_y    out_fev_inv_1_a_y vpwr fo4_fev_inv_1_a

* fev_inv_2
xdriver_fev_inv_2_a_y  ramp in_fev_inv_2_a_y 0 vpwr fev_inv_2
xdut_fev_inv_2_a_y     in_fev_inv_2_a_y out_fev_inv_2_a_y 0 vpwr fev_inv_2
xload_fev_inv_2_a_y    out_fev_inv_2_a_y vpwr fo4_fev_inv_2_a

* fev_buf_4
xdriver_fev_buf_4_a_x  ramp in_fev_buf_4_a_x 0 vpwr fev_inv_2
xdut_fev_buf_4_a_x     in_fev_buf_4_a_x out_fev_buf_4_a_x 0 vpwr fev_buf_4
xload_fev_buf_4_a_x    out_fev_buf_4_a_x vpwr fo4_fev_buf_4_a

* fev_nand2_1
xdriver_fev_nand2_1_a_y  ramp in_fev_nand2_1_a_y 0 vpwr fev_inv_2
xdut_fev_nand2_1_a_y     in_fev_nand2_1_a_y vpwr out_fev_nand2_1_a_y 0 vpwr fev_nand2_1
xload_fev_nand2_1_a_y    out_fev_nand2_1_a_y vpwr fo4_fev_nand2_1_a

xdriver_fev_nand2_1_en_y  ramp in_fev_nand2_1_en_y 0 vpwr fev_inv_2
xdut_fev_nand2_1_en_y     vpwr in_fev_nand2_1_en_y out_fev_nand2_1_en_y 0 vpwr fev_nand2_1
xload_fev_nand2_1_en_y    out_fev_nand2_1_en_y vpwr fo4_fev_nand2_1_en

* fev_pufsw_1 (IT IB C OT OB)
xdriver_fev_pufsw_1_it_ot_c0_ib0  ramp in_fev_pufsw_1_it_ot_c0_ib0 0 vpwr fev_inv_2
xdut_fev_pufsw_1_it_ot_c0_ib0     in_fev_pufsw_1_it_ot_c0_ib0 0 0 out_fev_pufsw_1_it_ot_c0_ib0 ob_it_ot_c0_ib0 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_it_ot_c0_ib0    out_fev_pufsw_1_it_ot_c0_ib0 vpwr fo4_fev_pufsw_1_it

xdriver_fev_pufsw_1_it_ot_c0_ib1  ramp in_fev_pufsw_1_it_ot_c0_ib1 0 vpwr fev_inv_2
xdut_fev_pufsw_1_it_ot_c0_ib1     in_fev_pufsw_1_it_ot_c0_ib1 vpwr 0 out_fev_pufsw_1_it_ot_c0_ib1 ob_it_ot_c0_ib1 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_it_ot_c0_ib1    out_fev_pufsw_1_it_ot_c0_ib1 vpwr fo4_fev_pufsw_1_it

xdriver_fev_pufsw_1_it_ob_c1_ib0  ramp in_fev_pufsw_1_it_ob_c1_ib0 0 vpwr fev_inv_2
xdut_fev_pufsw_1_it_ob_c1_ib0     in_fev_pufsw_1_it_ob_c1_ib0 0 vpwr ot_it_ob_c1_ib0 out_fev_pufsw_1_it_ob_c1_ib0 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_it_ob_c1_ib0    out_fev_pufsw_1_it_ob_c1_ib0 vpwr fo4_fev_pufsw_1_it

xdriver_fev_pufsw_1_it_ob_c1_ib1  ramp in_fev_pufsw_1_it_ob_c1_ib1 0 vpwr fev_inv_2
xdut_fev_pufsw_1_it_ob_c1_ib1     in_fev_pufsw_1_it_ob_c1_ib1 vpwr vpwr ot_it_ob_c1_ib1 out_fev_pufsw_1_it_ob_c1_ib1 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_it_ob_c1_ib1    out_fev_pufsw_1_it_ob_c1_ib1 vpwr fo4_fev_pufsw_1_it

xdriver_fev_pufsw_1_ib_ob_c0_it0  ramp in_fev_pufsw_1_ib_ob_c0_it0 0 vpwr fev_inv_2
xdut_fev_pufsw_1_ib_ob_c0_it0     0 in_fev_pufsw_1_ib_ob_c0_it0 0 ot_ib_ob_c0_it0 out_fev_pufsw_1_ib_ob_c0_it0 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_ib_ob_c0_it0    out_fev_pufsw_1_ib_ob_c0_it0 vpwr fo4_fev_pufsw_1_ib

xdriver_fev_pufsw_1_ib_ob_c0_it1  ramp in_fev_pufsw_1_ib_ob_c0_it1 0 vpwr fev_inv_2
xdut_fev_pufsw_1_ib_ob_c0_it1     vpwr in_fev_pufsw_1_ib_ob_c0_it1 0 ot_ib_ob_c0_it1 out_fev_pufsw_1_ib_ob_c0_it1 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_ib_ob_c0_it1    out_fev_pufsw_1_ib_ob_c0_it1 vpwr fo4_fev_pufsw_1_ib

xdriver_fev_pufsw_1_ib_ot_c1_it0  ramp in_fev_pufsw_1_ib_ot_c1_it0 0 vpwr fev_inv_2
xdut_fev_pufsw_1_ib_ot_c1_it0     0 in_fev_pufsw_1_ib_ot_c1_it0 vpwr out_fev_pufsw_1_ib_ot_c1_it0 ob_ib_ot_c1_it0 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_ib_ot_c1_it0    out_fev_pufsw_1_ib_ot_c1_it0 vpwr fo4_fev_pufsw_1_ib

xdriver_fev_pufsw_1_ib_ot_c1_it1  ramp in_fev_pufsw_1_ib_ot_c1_it1 0 vpwr fev_inv_2
xdut_fev_pufsw_1_ib_ot_c1_it1     vpwr in_fev_pufsw_1_ib_ot_c1_it1 vpwr out_fev_pufsw_1_ib_ot_c1_it1 ob_ib_ot_c1_it1 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_ib_ot_c1_it1    out_fev_pufsw_1_ib_ot_c1_it1 vpwr fo4_fev_pufsw_1_ib

xdriver_fev_pufsw_1_c_ot_it0_ib1  ramp in_fev_pufsw_1_c_ot_it0_ib1 0 vpwr fev_inv_2
xdut_fev_pufsw_1_c_ot_it0_ib1     0 vpwr in_fev_pufsw_1_c_ot_it0_ib1 out_fev_pufsw_1_c_ot_it0_ib1 ob_c_ot_it0_ib1 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_c_ot_it0_ib1    out_fev_pufsw_1_c_ot_it0_ib1 vpwr fo4_fev_pufsw_1_c

xdriver_fev_pufsw_1_c_ot_it1_ib0  ramp in_fev_pufsw_1_c_ot_it1_ib0 0 vpwr fev_inv_2
xdut_fev_pufsw_1_c_ot_it1_ib0     vpwr 0 in_fev_pufsw_1_c_ot_it1_ib0 out_fev_pufsw_1_c_ot_it1_ib0 ob_c_ot_it1_ib0 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_c_ot_it1_ib0    out_fev_pufsw_1_c_ot_it1_ib0 vpwr fo4_fev_pufsw_1_c

xdriver_fev_pufsw_1_c_ob_it0_ib1  ramp in_fev_pufsw_1_c_ob_it0_ib1 0 vpwr fev_inv_2
xdut_fev_pufsw_1_c_ob_it0_ib1     0 vpwr in_fev_pufsw_1_c_ob_it0_ib1 ot_c_ob_it0_ib1 out_fev_pufsw_1_c_ob_it0_ib1 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_c_ob_it0_ib1    out_fev_pufsw_1_c_ob_it0_ib1 vpwr fo4_fev_pufsw_1_c

xdriver_fev_pufsw_1_c_ob_it1_ib0  ramp in_fev_pufsw_1_c_ob_it1_ib0 0 vpwr fev_inv_2
xdut_fev_pufsw_1_c_ob_it1_ib0     vpwr 0 in_fev_pufsw_1_c_ob_it1_ib0 ot_c_ob_it1_ib0 out_fev_pufsw_1_c_ob_it1_ib0 0 vpwr fev_pufsw_1
xload_fev_pufsw_1_c_ob_it1_ib0    out_fev_pufsw_1_c_ob_it1_ib0 vpwr fo4_fev_pufsw_1_c

* fev_dfrtp_1 (CLK D RESET_B Q)
xdriver_fev_dfrtp_1_clk_q  ramp_clock in_fev_dfrtp_1_clk_q 0 vpwr fev_inv_2
xdut_fev_dfrtp_1_clk_q     in_fev_dfrtp_1_clk_q data reset_b out_fev_dfrtp_1_clk_q 0 vpwr fev_dfrtp_1
xload_fev_dfrtp_1_clk_q    out_fev_dfrtp_1_clk_q vpwr fo4_fev_dfrtp_1_clk

*------------------------------------------------------------------------------
* Measurement
*------------------------------------------------------------------------------

.control
set num_threads=1
option noinit
tran 10p 10.5n

* Cell and arc pairs
set cells = ( fev_inv_1 fev_inv_2 fev_buf_4 fev_nand2_1 fev_pufsw_1 fev_dfrtp_1 )
set arcs  = ( fev_inv_1   a_y
+             fev_inv_2   a_y
+             fev_buf_4   a_x
+             fev_nand2_1 a_y           fev_nand2_1 en_y
+             fev_pufsw_1 it_ot_c0_ib0  fev_pufsw_1 it_ot_c0_ib1
+             fev_pufsw_1 it_ob_c1_ib0  fev_pufsw_1 it_ob_c1_ib1
+             fev_pufsw_1 ib_ob_c0_it0  fev_pufsw_1 ib_ob_c0_it1
+             fev_pufsw_1 ib_ot_c1_it0  fev_pufsw_1 ib_ot_c1_it1
+             fev_pufsw_1 c_ot_it0_ib1  fev_pufsw_1 c_ot_it1_ib0
+             fev_pufsw_1 c_ob_it0_ib1  fev_pufsw_1 c_ob_it1_ib0
+             fev_dfrtp_1 clk_q )

let vdd_now = v(vpwr)[0]
let half    = vdd_now * 0.5
let low     = vdd_now * 0.2
let high    = vdd_now * 0.8

foreach cell $cells
    let worst_{$cell}    = 0
    let measured_{$cell} = 0
    let broken_{$cell}   = 0
end

* Each output edge is the first crossing after 0.4 ns or after 5.4 ns, and
* its direction comes from the level at the start, so a cell of either
* sense is measured alike. A clocked arc needs a clock that rises at both
* times and data that make Q change each time.
let index = 1
let count = $#arcs
while index < count
    set cell = $arcs[$&index]
    let index = index + 1
    set arc = $arcs[$&index]
    let index = index + 1

    * Output levels
    let output = v(out_{$cell}_{$arc})
    let first  = output[0]
    let last   = output[length(output) - 1]
    let swing  = (vecmax(output) gt high) and (vecmin(output) lt low) and (abs(last - first) lt low)

    if swing eq 0
        let broken_{$cell} = 1
        echo "balance: $cell $arc gives no figure, its output does not switch rail to rail and back"
    else
        unlet delay_first delay_second slew_up slew_down
        meas tran delay_first  trig v(in_{$cell}_{$arc}) val=$&half td=0.4n cross=1 targ v(out_{$cell}_{$arc}) val=$&half td=0.4n cross=1
        meas tran delay_second trig v(in_{$cell}_{$arc}) val=$&half td=5.4n cross=1 targ v(out_{$cell}_{$arc}) val=$&half td=5.4n cross=1
        meas tran slew_up      trig v(in_{$cell}_{$arc}) val=$&low  rise=1 targ v(in_{$cell}_{$arc}) val=$&high rise=1
        meas tran slew_down    trig v(in_{$cell}_{$arc}) val=$&high fall=1 targ v(in_{$cell}_{$arc}) val=$&low  fall=1

        let rises_first = first lt half
        let rise_ps = 1e12 * (rises_first * delay_first + (1 - rises_first) * delay_second)
        let fall_ps = 1e12 * ((1 - rises_first) * delay_first + rises_first * delay_second)
        let slew_ps = 1e12 * (slew_up + slew_down) * 0.5

        if min(rise_ps, fall_ps) le 0
            let broken_{$cell} = 1
            echo "balance: $cell $arc gives no figure, an output edge comes before its input edge"
        else
            let ratio = max(rise_ps, fall_ps) / min(rise_ps, fall_ps)
            let worst_{$cell}    = max(worst_{$cell}, ratio)
            let measured_{$cell} = measured_{$cell} + 1
            echo "{$cell}_{$arc}_rise_ps = $&rise_ps"
            echo "{$cell}_{$arc}_fall_ps = $&fall_ps"
            echo "{$cell}_{$arc}_slew_ps = $&slew_ps"
        end
    end
end

* Imbalance of each cell with every arc measured
foreach cell $cells
    let worst    = worst_{$cell}
    let complete = (measured_{$cell} gt 0) and (broken_{$cell} eq 0)
    if complete
        echo "{$cell}_imbalance = $&worst"
    end
end
.endc

.end
