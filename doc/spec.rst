=====================================
Fevrin library specification
=====================================

Fevrin is a 3.3 V standard-cell library for SKY130 made only of the
thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and
sky130_fd_pr__pfet_g5v0d10v5, for PUF and random-bit test structures.

1. Row template
===============

The cells share one row template, whose values are listed below. The generator
reads them from layout/template.tcl, and layout/check_template.tcl refuses a
template that breaks a kit rule.

=====================================  ==========================================
Item                                   Value
=====================================  ==========================================
Row height                             4.07 um (11 met1 pitches)
Site                                   fev_site, 0.48 um by 4.07 um, CORE, SYMMETRY Y
met1 tracks, both directions           pitch 0.37 um, offset 0.185 um
li1 and met2 tracks                    pitch 0.48 um, offset 0.24 um
met3, met4, met5 tracks                pitch 0.74, 0.96 and 3.33 um
met1 rails                             0.48 um, centred on the row edges
li1 rails                              0.17 um, centred on the row edges, mcon at every site centre
Signal pins                            li1, each over an access point (site centre, met1 track 1 to 9);
                                       the LEF pin is the labelled box, other metal an obstruction
Nwell                                  y from 1.745 um to 4.125 um, 0.18 um past each side
HVI (mask hint)                        y from -0.16 um to 4.125 um, 0.18 um past each side
PSDM (mask hint)                       y from 0 to 0.51 um and from 1.745 um to the top, full width
NSDM (mask hint)                       y from 0.51 um to 1.745 um (to 3.69 um in fev_tap_1), full width
HVNTM (mask hint)                      y from 0.57 um to 1.59 um, 0.11 um past each side
n-device diffusion band                y from 0.755 um to 1.405 um
p-device diffusion band                y from 2.075 um to 3.795 um
P-tap, N-tap of fev_tap_1              y from 0.135 to 0.385 um, and from 3.315 to 3.565 um
Boundary                               FIXED_BBOX (235/4) and STDCELL marker (81/4) on the cell box
=====================================  ==========================================

Every cell carries the same implant edges on both rails, so that implants
of adjacent rows never meet corner to corner. Every non-merging layer keeps
the distance below from a cell side, so that any two cells abut in any flip.

=================  ===========
Layer              Keep-out
=================  ===========
MV diffusion       0.15 um
MV P-tap, N-tap    0.22 um
poly               0.105 um
li1                0.085 um
met1, met2         0.07 um
=================  ===========

2. Devices
==========

Only the two g5v0d10v5 devices are used, at L of at least 0.50 um and W of at
least 0.42 um, with pfet bodies on VPWR and nfet bodies on VGND. Cells are
tapless, and fev_tap_1 is the only well tie.

3. Corners
==========

The library is characterised and signed off at the corners below.

================  =======  ======  ===========
Corner            Process  VPWR    Temperature
================  =======  ======  ===========
tt_025C_3v30      tt       3.30 V  25 C
ss_100C_3v00      ss       3.00 V  100 C
================  =======  ======  ===========

4. Limits
=========

The limits below must hold at both corners on the extracted netlists.

===============================  =========  ===============================================
Figure                           Limit      Definition
===============================  =========  ===============================================
Rise/fall imbalance              1.20 max   slower output edge over faster, worst arc with
                                            both edges, fanout 4 (fev_inv_1, fev_inv_2,
                                            fev_buf_4, fev_nand2_1, fev_pufsw_1, and
                                            fev_dfrtp_1 clock to Q)
Switch skew, fev_pufsw_1         0.5 ps     largest of IT path minus IB path over C = 0, 1
                                            and both edges
Arbiter bias, fev_arb_1          1.0 ps     arrival difference at which Q changes, nominal
                                            layout
fev_tap_1 rail current           0.001 nA   from VPWR to VGND at the corner supply
Fill cell rail current           0.001 nA   from VPWR to VGND through fev_fill_1 and
                                            fev_fill_2 at the corner supply
fev_xcbit_1 equalised level      0.9 min    lower of Q and QN over VPWR while EQ is high
fev_xcbit_1 split                0.9 min    output difference over VPWR after a release
                                            with 1 uA into storage node A (toward Q = 0)
                                            or B (toward Q = 1), each way
fev_xcbit_1 resolve time         3 ns max   EQ falling to the resolving output at 1.5 V,
                                            with the split row's nudge, each way
===============================  =========  ===============================================

5. Cells
========

The cells are listed below with their size on the 0.48 um by 4.07 um site.
Every cell has VGND and VPWR besides the ports shown.

============  =====  ==========  =============  ==============================================
Cell          Sites  Area (um2)  Ports          Function
============  =====  ==========  =============  ==============================================
fev_inv_1     3      5.861       A Y            Y = !A, one finger (Wn 0.6 um, Wp 1.6 um)
fev_inv_2     5      9.768       A Y            Y = !A, two fingers (Wn 0.65 um, Wp 1.6 um each)
fev_buf_4     10     19.536      A X            X = A, fev_inv_1 driving four fingers of the
                                                same size on one diffusion
fev_nand2_1   8      15.629      A EN Y         Y = !(A & EN), ring-oscillator stage; the A
                                                nfets sit next to Y in the stack
fev_pufsw_1   21     41.026      IT IB C OT OB  OT = C ? IB : IT, OB = C ? IT : IB; each path
                                                is a clocked-inverter mux and an output
                                                inverter, so both paths are non-inverting
fev_arb_1     21     41.026      T B Q QN       cross-coupled NAND latch, each node buffered;
                                                Q = QN = 0 at idle, Q = 1 when T rises first,
                                                QN = 1 when B rises first
fev_xcbit_1   15     29.304      EQ Q QN        EQ = 1 holds both nodes low (Q = QN = 1); on
                                                release the pair resolves to Q = !QN
fev_conb_1    5      9.768       HI LO          HI = 1 through a pfet, LO = 0 through an nfet,
                                                each gated by the other output
fev_tap_1     2      3.907       none           N-tap to VPWR, P-tap to VGND
fev_fill_1    1      1.954       none           rails, wells, HVI, implants and HVNTM only
                                                (CORE SPACER)
fev_fill_2    2      3.907       none           as fev_fill_1
fev_dfrtp_1   31     60.562      CLK D RESET_B  D flip-flop on the rising edge of CLK,
                                 Q              RESET_B = 0 clears Q whatever the clock;
                                                clocked-inverter master and slave, the
                                                master forced by RESET_B directly
============  =====  ==========  =============  ==============================================

fev_pufsw_1, fev_arb_1 and fev_xcbit_1 are drawn as one half and its mirror
image about the vertical centre line. The two wires that cross the centre
are mirror images on neighbouring met1 tracks, with VPWR on the far side of
each, so that both see the same neighbours. The tracks are listed below.

============  ==============  ===========================================
Cell          Crossing pair   VPWR beside it
============  ==============  ===========================================
fev_pufsw_1   tracks 8, 9     a line 20 nm below track 7, the VPWR rail above
fev_arb_1     tracks 8, 9     shield line on track 7, the VPWR rail above
fev_xcbit_1   tracks 7, 8     shield lines on tracks 6 and 9
============  ==============  ===========================================

The switch and the arbiter are stacked in the block as one column, rows
alternating R0 and MX, on a common centre line. A straight met2 wire that
enters an R0 row from below passes the OT pin before it reaches IT, so two
consecutive stage nets cannot share a track. The stage nets therefore
alternate between two adjacent met2 tracks, a and b. In an R0 row IT is
reached on a and OT leaves on b, and in an MX row the other way round. IT,
OT and the arbiter's T each offer a via on both tracks, and no other net
has met1 where the via pads go. The access points are listed below, in um
from the left edge of each cell, and IB, OB and B are their mirror images.
checks/column_pins.tcl confirms the plan from the LEF views.

============  ======  ==============  ===========  ====================
Cell          Pin     Tracks a, b     met1 track   li1 y range
============  ======  ==============  ===========  ====================
fev_pufsw_1   IT      0.72, 1.20      6            2.32 to 2.49
fev_pufsw_1   OT      0.72, 1.20      4            1.58 to 1.75
fev_arb_1     T       0.72, 1.20      5            1.95 to 2.12
============  ======  ==============  ===========  ====================

Both cells are 21 sites wide, so a and b lie 4.32 um and 3.84 um left of
the common centre line.

6. Characterisation
===================

Liberty is characterised on the netlist that signoff extract writes, with
the kit's continuous device models of each corner. Delays are measured at
50 % of VPWR and slews from 20 % to 80 %, driven by a straight ramp. Each
table has 7 input slews (0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.5 ns) and 7
loads, the largest being the cell's max_capacitance, and holds the slowest
side state that the arc allows. The Verilog specify delays are the tt
tables at an input slew of 0.1 ns and a load of 0.01 pF.

make datasheets writes a datasheet for each cell (doc/datasheets/CELL.md, with
a drawing of its outline, rails and pins) from the committed Liberty, LEF and
Verilog views and doc/reports/balance.md. Its delays are read from the tables at
0.1 ns and at 10 fF and fanout 4, and the nearest sky130_fd_sc_hd cell is shown
at its own tt_025C_1v80 corner as context only.

The output limits are listed below.

============  ================
Cell          max_capacitance
============  ================
fev_inv_1     0.075 pF
fev_inv_2     0.15 pF
fev_buf_4     0.30 pF
fev_nand2_1   0.10 pF
fev_pufsw_1   0.05 pF
fev_arb_1     0.08 pF
fev_xcbit_1   0.08 pF
fev_dfrtp_1   0.075 pF
============  ================

fev_dfrtp_1 has an ff group, clock-to-Q tables on the grid above, and
RESET_B-to-Q tables of the clear arc (Q falling only). Setup and hold of D
and recovery and removal of RESET_B are tables of 3 CLK slews by 3 slews of
the constrained pin (0.02, 0.4 and 1.5 ns), and the minimum pulse widths of
CLK high, CLK low and RESET_B low are tables over the same slews of the pin
itself. Each of these figures is found by bisection to 1 ps on the
extracted netlist, as the spacing at which the delay of Q to 90 % of its
swing is pushed out by 10 %. char/sequential.rst describes the runs, the
pass and fail criterion and the tables. tests/test_sequential.py searches
each constraint at the first grid point on the schematic at tt and
simulates it again in a separately written deck, 3 ps long, 3 ps short and
30 % short. signoff's arcs check simulates each constraint again at one
grid point of both Liberty files on the extracted netlist.

fev_arb_1 is a latch with no combinational function, so its Liberty gives
the arcs T to Q with B low and B to QN with T low. fev_xcbit_1 has pins,
capacitance and leakage at EQ = 1 but no arcs, because its release is
decided by mismatch and noise. fev_conb_1 has no input and no table, so
its Liberty gives the constant functions of HI and LO, leakage and area,
and no max_capacitance.

Yosys maps logic onto the tt Liberty with ABC. Synthesis must not use the
cells below, which are instantiated by hand or by tie insertion.

============  ==============================================================
Cell          Reason
============  ==============================================================
fev_pufsw_1   a two-output cell of the chain column; ABC cannot map a
              multi-output cell
fev_arb_1     a latch whose outputs have no Liberty function
fev_xcbit_1   a metastable bit whose outputs follow mismatch and noise
fev_conb_1    a tie cell, placed by tie insertion and never by ABC
============  ==============================================================

fev_inv_1 and fev_nand2_1 carry the mapping. tests/test_synthesis.py maps a
3-to-8 decoder and an 8:1 multiplexer onto the library with these cells
excluded and simulates each netlist against its RTL over every input in
Icarus Verilog.

7. Testbenches
==============

The balance, skew and arbiter testbenches under benches/ are plain ngspice
decks that signoff runs on the extracted netlists at both corners, and
signoff judges their figures against the limits of section 4. After that
run, make test writes doc/reports/balance.md from the run's own logs with
checks/balance_report.tcl, and CI prints the cells and switches that miss.

7.1 Balance
-----------

Every arc is driven through a fev_inv_2 from a 0.1 ns ramp, so that its
input slew is one that a real net gives, and its output is loaded by four
copies of the arc's own input pin of the same cell, their other inputs at
VGND. The direction of each output edge is read from the output level, so
inverting and non-inverting arcs are measured alike. An arc whose output
does not switch rail to rail and back prints no figure, and then neither
does its cell. The arcs and side states are listed below.

============  ==========================================================
Cell          Arcs and side states
============  ==========================================================
fev_inv_1     A to Y
fev_inv_2     A to Y
fev_buf_4     A to X
fev_nand2_1   A to Y (EN = 1), EN to Y (A = 1)
fev_pufsw_1   IT and IB to each output they reach, at C = 0 and 1, with
              the other data input at 0 and at 1; C to OT and to OB with
              IT and IB unequal, both ways
============  ==========================================================

The imbalance of a cell is the largest, over these arcs, of the slower
output edge's delay over the faster one's. Arcs with one output edge only,
such as a reset, are not measured.

7.2 Skew
--------

IT and IB take the same edge through two identical fev_inv_2 drivers, and
OT and OB are loaded by IT and IB of a second fev_pufsw_1 whose C is tied
like the first one's. The skew is the delay from IT to the output it steers
minus the delay from IB to the output it steers, at C = 0 and 1 and for
each output edge. The run uses a 0.5 ps step and a relative tolerance of
1e-5. At a 0.25 ps step every skew moved by 0.0001 ps or less (signoff sim
of the skew testbench at tt_025C_3v30, both steps, at commit b9ba65f).

In the nominal layout the OT path is the slower at both values of C (0.04
ps at tt, 0.06 ps at ss), because the internal node of the OT half carries
0.8 aF more through the crossing wires than that of the OB half. The
alternating MX rows of the column flip cells in y only, so they do not
cancel this part. It cancels in pairs along a crossed challenge and adds
up along a straight one.

The testbench also adds 5 aF to OT alone and prints the change of the OT
path's delay per aF, averaged over C and both edges. This sensitivity sets
the budget for any one-sided wire load on a stage net, listed below from the
make test run at commit b9ba65f.

================  ===================  =====================================
Corner            Sensitivity          One-sided load that uses all 0.5 ps
================  ===================  =====================================
tt_025C_3v30      0.0124 ps/aF         40 aF
ss_100C_3v00      0.0176 ps/aF         28 aF
================  ===================  =====================================

The two nets of every stage in the block must therefore differ by well
under 28 aF, which is a fraction of a micron of met1.

7.3 Arbiter
-----------

T and B are driven through identical fev_inv_2 drivers, and Q and QN each
drive one fev_inv_2. The capture flops that load them in the block are not
drawn yet. B is launched first and T a time d later, measured at the
launch ramps. Bisection inside the deck, from d = -50 ps to 50 ps, finds to
0.01 ps the d at which Q changes, with every trial run for 4 ns at a 1 ps
step and decided by the final levels. tests/test_bench_arbiter_step.py
shows that halving the step moves the result by less than 0.05 ps.

8. Platform and block
=====================

platform/fevrin/ is an OpenROAD-flow-scripts platform on the kit's
technology LEF (sky130_fd_sc_hd__nom.tlef, read where it lies), with
fev_site, the library's LEF, the tt Liberty and the built GDS. make block
runs the flow from $FLOW_HOME into build/block/, extracts the routed block
with OpenRCX and writes doc/reports/block.md. The platform settings are
listed below.

=========================  ================================================
Setting                    Value
=========================  ================================================
Site                       fev_site
Tracks (pitch, offset)     li1 0.48, 0.24 um; met1 0.37, 0.185 um both ways;
                           met2 0.48, 0.24 um; met3 0.74, 0.37 um; met4
                           0.96, 0.48 um; met5 3.33, 1.665 um
Signal routing             met1 to met5, onto li1 pins
Taps and end caps          fev_tap_1, tapcell distance 29.28 um
Fill                       fev_fill_1, fev_fill_2
Tie and buffer             fev_conb_1 (HI, LO), fev_buf_4
Not used by synthesis      fev_pufsw_1, fev_arb_1, fev_xcbit_1, fev_conb_1
Wire RC                    from the technology LEF, by platform/fevrin/layer_rc.py
=========================  ================================================

checks/tappitch.tcl computes the largest tap pitch from the kit's tech
file, the template and the built fev_tap_1. In the full DRC style, LU.3
grows every N-tap contact inside its nwell, and LU.2 every P-tap contact
outside nwell, in square steps, so that a contact reaches 15.0 um from its
centre (0.085 + 11 x 1.27 + 0.945 um for LU.3, 0.085 + 17 x 0.84 + 0.635 um
for LU.2). The contacts of neighbouring taps may therefore stand at most
30.0 um apart, and with both contacts 0.48 um from the tap's left side the
largest pitch is 62 sites (29.76 um). At 63 sites a window from 15.48 to
15.72 um past the left tap's edge is out of reach.

tapcell rounds its distance down to whole tap widths (0.96 um), puts taps
at that spacing in the first and last rows and at twice it in the other
rows, staggered, and each nwell and p-region is shared by two rows. The
distance is 29.28 um. The first and last rows then carry a tap every 30 tap
widths (28.80 um) and the other rows one every 61 tap widths (58.56 um),
starting at 29.28 um and 58.56 um in turn, so each shared well has a
contact every 29.28 um. Next to an end cap a gap grows by one tap width
less one site, to 29.76 um, which is the pitch. At 29.76 um the same gap
would be 30.24 um. Every row starts and ends with fev_tap_1.

The pitch is judged by signoff on fev_taprows, a structure that is not a
row cell. layout/structures/fev_taprows.tcl places five rows (R0, MX, R0,
MX, R0) of a tap, 12 fev_inv_2, a tap, 12 fev_inv_2 and a tap, at exact site
positions and at the computed pitch, because tapcell would round a pitch
one site wider back to the same placement. fev_inv_2 is used because its
P- and N-diffusion share one x range, so that at one site more the window
out of reach falls on diffusion. The faults tap_pitch_wide (one site past
the pitch) and tap_removed (the middle tap of the top row, whose nwell no
other row shares) must each fail drc:fev_taprows/LU.3.

The block fev_shuttle contains the groups below. Each group is instantiated
by hand with fixed names and placed FIRM after floorplanning by
block/fev_shuttle/place_groups.tcl, with fev_tap_1 at both ends of every
group row. OpenROAD places and routes the rest.

===========  ====================================================  =========================
Group        Cells                                                 Placement
===========  ====================================================  =========================
Chain        fev_buf_4 launch, 16 fev_pufsw_1 each with a          one column on the common
             fev_inv_1 driving C, fev_arb_1, and one fev_dfrtp_1   axis, one cell per row,
             capturing each of Q and QN                            C drivers left of the
                                                                   column, capture flops
                                                                   mirrored in the row above
Rings        8 of fev_nand2_1 and four fev_inv_1, with an 8:1      one column
             multiplexer in RTL, mapped by Yosys
Bits         8 fev_xcbit_1 on a shared EQ, one fev_inv_1 on each   one column, loads
             of Q and QN, with a 3-bit decoder in RTL              mirrored
===========  ====================================================  =========================

The launch flop (chain_launch_flop) drives the launch buffer and is placed
by OpenROAD. The two capture flops (chain_capture_q and chain_capture_qn)
sit in the row above the arbiter as mirror images about the column's axis,
with two taps and one empty site between them, so that the router draws the
Q and QN nets as mirror images. The power straps of each rail are 96 um
apart in this block, because the capture row does not fit between straps
24 um apart.

The registers of the block are listed below. Every flip-flop is a
fev_dfrtp_1 on the rising edge of clock and is cleared by reset_n.

=====================  =====  ==============================================
Register               Bits   Function
=====================  =====  ==============================================
challenge_straight     16     inverted challenge, loaded in parallel from
                              challenge while challenge_load is high
chain_launch_flop      1      launch, registered before the launch buffer
chain_capture_q        1      Q of fev_arb_1, read as response_q
chain_capture_qn       1      QN of fev_arb_1, read as response_qn
bit_q_captured         1      Q side of the addressed bit, read as bit_q
bit_qn_captured        1      QN side of the addressed bit, read as bit_qn
=====================  =====  ==============================================

The challenge register holds the inverted challenge, so its reset value of
zero sets C = 1 on every switch. With every stage crossed, the systematic
skews of the switches cancel in pairs (design review, row 7). A response is
read as follows: with launch low, challenge_load is pulsed for one clock
and launch is raised. The capture flops take the decided race on the edge
after the one that registers launch, and response_q, response_qn and
response_valid hold it until the next edge. The race must therefore arrive
within one period, which doc/reports/block_timing.md shows for the slow
corner. response_valid is high when the
two captured outputs differ. When they are equal the arbiter was idle or
undecided at the capture edge and the response must be discarded. Launch
returns low before the next challenge, which takes every stage net and the
arbiter back to their idle state (T = B = 0, so Q = QN = 0).

The addressed bit is captured on both sides through the RTL decoder, so Q
and QN of every fev_xcbit_1 still drive one fev_inv_1 each. bit_q and bit_qn
differ once the bit has resolved.

The block is timed with clock at a period of 20 ns, and inputs and outputs
at 4 ns from the clock. The paths below are cut, each with a comment in
block/fev_shuttle/fev_shuttle.sdc.

=================  ==========================================================
Path               Reason
=================  ==========================================================
Ring loops         Each ring is a loop by design. The A to Y arc of its
                   fev_nand2_1 is disabled, so that a ring times as a path
                   from its enable to the multiplexer.
Arbiter race       Every path into the D pins of the two capture flops ends
                   in the arbiter's decision, which is made by a few
                   picoseconds and can stay open for an unbounded time. The
                   response flag marks an undecided capture instead.
=================  ==========================================================

fev_xcbit_1 has no timing arcs, so nothing from the bit array to the bit
capture flops is timed either. The bit resolves within the xcbit_resolve
row of section 4 after bit_equalise falls, and the read sequence waits
longer than that. The slow-corner timing of the routed block is given in
doc/reports/block_timing.md.

The placement step also puts met1 routing blockages in each switch. They
keep the router off the cell's sides and its crossing wires, and close the
via pad of one track of each stage pin, so that in an MX row IT is reached
on track a and OT leaves on b, and in an R0 row the other way round. In the
routed block every one of the 16 stage pairs is then a mirrored pair of
straight met2 wires with four vias each (build/block/stage_nets.md).
doc/reports/block.md gives each stage's two extracted net capacitances
against the wire budget of section 7.2 (28 aF), and make block prints the
stages over budget. Magic extracts the routed wires a second time from the
DEF, and every stage net's OpenRCX figure must lie between 0.57 and 1.15
times Magic's, or make block fails. The launch buffer is placed with the one access point of its
output on the axis, so the launch net splits there into two mirrored
branches to IT and IB of stage 0.

Each bit of challenge_straight drives C of its switch through a fev_inv_1
(chain[k].cross_driver), which is kept from resizing and buffering and is
placed FIRM in the switch's row, 2.40 um left of the switch. The column's
tap between them is the driver's well tie. The placement step draws every
C net as special routing, which the router leaves alone: a via stack on
the driver's Y, a met3 wire on the met3 track nearest to the C landing,
and a via stack on the switch's axis (x = 5.04 um in the cell) down to the
cell's own mcon over C. The met3 wire runs across the whole switch and
ends as far right of the axis as the driver's stack lies left of it, so
both halves of the switch carry the same crossing. OpenRCX extracts no
special signal net, so after detailed routing
block/fev_shuttle/cross_routes.tcl writes each C net again as a regular
route over the same wires and vias.

A foreign met2 wire near one side of the column loads one net of a stage
only, because OpenRCX gives a met2 wire the same coupling to a met2
neighbour anywhere from 1.68 um (the last distance of its rules) out to
4.3 um, and none at 4.8 um. The routing blockages that keep the two nets
of every stage alike are listed below.

=====================  =====  ================================================
Blockage               Layer  Extent
=====================  =====  ================================================
Switch sides and pads  met1   inside each switch, as above
Stage-net band         met2   from 4.8 um left of tracks a and b to 4.8 um
                              right of their mirrors, from the first stage
                              row to the capture routes, open over the stage
                              tracks and, in the arbiter's row, the two
                              capture risers
Capture risers         met2   4.20 um either side of the axis, from the
                              arbiter's output track to the flops' pin track,
                              open over the two risers 2.40 um from the axis
Riser crossings        met1   4.20 um either side of the axis over the same
                              span, clear of the rail between the rows
=====================  =====  ================================================

The detailed router keeps the wide-metal spacing (0.28 um) from a blockage
wider than 3 um, so each slot of the band leaves 0.45 um beside the via
pads of its tracks. In the routed block (make block at commit fb2d0fa) the
two nets of 15 stages carry equal capacitance. Stage 15 differs by 23.7
aF, within the budget, because a met1 jog of net23 (a buffer of
challenge_load) runs 0.96 um beside top[16] in the arbiter's row, where
the switch blockages do not reach. Magic's extraction of the same wires
puts the two nets of every stage within 8 aF of each other.

make skew simulates the switch chain as it is routed and writes the
in-block skew report. checks/chain_netlist.tcl joins the extracted netlists
of fev_buf_4, fev_pufsw_1, fev_arb_1 and fev_dfrtp_1 with the SPEF's RC
networks of the launch, stage, capture and challenge nets. Couplings
between two of these race nets are kept, and every other coupling goes to
ground and is named in the report. One ngspice start a corner launches a
rising and a falling edge with every stage straight and again with every
stage crossed, and each switch's skew is read at its own four pins with
the sign of section 7.2. A switch's figure is the largest of its four
skews, held to the limit of section 4. The arbiter's bias with its capture
loads is bisected on a cut netlist of the arbiter, the last stage nets and
both capture flops, with the offset applied between ramps at T and B. The
chain runs use a 4 ps step and a relative tolerance of 1e-4. At a 2 ps
step every skew moved by 0.0033 ps or less at tt_025C_3v30 and 0.0067 ps
or less at ss_100C_3v00 (checks/skew_run.tcl chain runs at both steps on
the routed block, compared by checks/skew_report.tcl step, at commit
5985e0d).

Two planted faults check the figures, and make skew fails when either
misses. 100 aF on OT of stage 8, in a copy of the chain netlist at
ss_100C_3v00, must move that stage's skew by the skew testbench's
sensitivity times the load within 30 %, up for a straight launch and down
for a crossed one. 2 ps added to T's ramp, in a copy of the bias
testbench at tt_025C_3v30, must move the bias by -2 ps within 0.02 ps.
Switches over the limit are printed by CI and each stands in
signoff/pending.

make mismatch simulates a population of 16 chains and writes
doc/reports/mismatch.md with checks/mismatch_report.tcl. Each instance is
the chain netlist of make skew at tt_025C_3v30 with the kit's tt_mm section,
in which every g5v0d10v5 device draws its own threshold shift, and instance
N is drawn from ngspice's seed N (.option seed=N) for the seeds 1 to 16.
One ngspice start of each instance launches a rising edge with every stage
straight and then with every stage crossed. Each stage's straight and
crossed difference, the T path's delay minus the B path's, is read from its
own IT and IB to the next stage's, and for the last stage to its own OT
and OB. The arbiter's offset is bisected on the cut netlist, as the bias
of make skew is. ngspice draws mismatch in netlist order, so every
device of the cut is first given by alter the threshold shift that the same
device drew in the instance's chain run. The bias run prints the values
back, and the report fails unless they agree.

The additive model gives the difference at the last stage's outputs for
1024 fixed challenges: the reset challenge ffff, the coherent challenges
0000 and 8000, and distinct values of a 32-bit xorshift, bit k being C of
stage k. A straight stage adds its straight difference, and a crossed stage
negates the arriving difference and subtracts its crossed one. The response
is 1 (Q set) when the difference lies below the offset. The report gives
each instance's uniformity, the mean Hamming distance over all pairs, the
per-stage sigma of both differences and the offset's sigma, and from the
nominal chain and bias of make skew the expected uniformity of every
challenge over the population's spread. The checks of the model are listed
below.

=======================  ==================================================
Check                    Rule
=======================  ==================================================
Second simulation        two challenges on each of seeds 1, 5, 9 and 13 are
                         simulated in full in starts of their own; the
                         decision must match the model's response and the
                         difference lie within 10 % or 1 ps
Hand check               each instance's spread over the challenges lies
                         within 30 % of sqrt(16) times the per-stage sigma
Own prediction           each instance's spread lies within 10 % of the
                         spread its own differences give for uniform random
                         challenges
=======================  ==================================================

The chain runs use a 20 ps step and a relative tolerance of 1e-4, and the
bisection a 10 ps step. At a 2 ps step no stage difference of seed 1 moved
by more than 0.056 ps, and at a 1 ps step its offset did not move
(checks/mismatch_report.tcl step on runs of checks/mismatch_run.tcl at
commit 246e102).

The flip rate is estimated on seed 1. Both latch nodes of the arbiter carry
a trrandom current noise of density 4kTG, G being each node's conductance
at the idle state, held for 5 ps per sample, and trrandom repeats with the
seed. Four trials at each of seven offsets from the bisected bias give the
likeliest normal spread, and a challenge whose modelled difference lies
within that spread is counted as one that may flip.

A straight stage's difference moves with the difference that arrives at
it, because the unselected branch of each straight half has its data
transistor on the mux node. A straight stage passes about two thirds of
the arriving difference, so early stages count for less than late ones,
and an early challenge bit changes few responses. The additive model
therefore misses most of the fully simulated challenges, and three
instances miss the hand check. Both stand as listed misses in
signoff/pending. The uniformity, inter-instance distance and expected
uniformity of the mismatch report are the additive model's, not those of
the simulated chain.

make bits simulates the bit array as it is routed and writes the bit
array's part of the mismatch report. checks/bits_netlist.tcl joins the
extracted fev_xcbit_1 and fev_inv_1 with the SPEF's RC networks of the EQ
net, every Q and QN net and the load inverters' output nets. Each of those
outputs ends at one decoder input, which stands as its tt Liberty pin
capacitance. The decoder gates as extracted cells would double the time of
every release, and with them the bisected offsets of seed 1 moved by less
than the 0.01 uA bracket (a probe, not project code). The rest of the
decoder and the bit capture flops are not simulated. Couplings to nets
outside the netlist go to ground.

Instance N is the kit's tt_mm section at tt_025C_3v30 with
``.options seed=N``. Every g5v0d10v5 device draws its own threshold, and
make bits fails unless the 128 draws of an instance all differ, no device
draws the same value under two seeds, and every run of a seed repeats its
draws. A release starts from the equalised operating point, takes EQ down in
50 ps and is read 0.85 ns later as the sign of v(A) - v(B), value 1 being
A low and Q high. Instances 1 to 16 are released once without noise. For
instances 1 to 8 the offset of every bit is bisected as a constant current
into A, between -10 and 10 uA to a bracket of 0.01 uA, and every bit is
released 20 times with noise.

The noise is a white current on A and B of every bit with the density 4kTg
of the equalising device's channel. g and C are the node's conductance and
capacitance with EQ high, from an AC analysis at 100 MHz of the nominal
netlist. The source is a ``trrandom`` gaussian held for TS = 5 ps, about a
sixth of the node's RC, with sigma = sqrt(2kTg / TS). It repeats with the
seed, which ``trnoise`` does not. The same density is kept through the
release, where it stands for the pair's own channel noise, and that noise is
not derived on its own. The simulated rms of the pair nodes during equalise
must lie within 30 % of sqrt(kT/C), or make bits fails. A calibration run
nudges the eight bits of instance 1 to their offsets plus -0.21 to 0.21 uA
in steps of 0.06 uA and releases each 20 times with noise. A probit fit of
these releases gives the noise sigma in nudge units and a centre mu, which
must lie within one sigma of the bisected offsets. A bit's flip probability
is then predicted as ``Phi(-|offset + mu| / sigma)``.

The figures of make bits at commit 62f53ef (taskset -c 0,1, 3 min 19 s) are
listed below. The offsets' standard deviation is 7.5 times the noise sigma,
so most bits resolve the same way on every release. The array is an identification
source beside the chain, and entropy comes from the rings.

=============================================  ============================
Figure                                         make bits, commit 62f53ef
=============================================  ============================
Uniformity, mean of 16 instances               56.2 % (37.5 % to 87.5 %)
Inter-instance Hamming distance, 120 pairs     49.0 % (12.5 % to 87.5 %)
Node conductance and capacitance, equalised    295 uS, 9.26 fF
Equalise rms over sqrt(kT/C) = 0.667 mV        1.04
Offset sigma, 64 bits                          0.911 uA
Noise sigma, calibration                       0.122 uA (0.100 to 0.161)
Bits within three noise sigma                  21 of 64
Flips in 1280 noisy releases                   89, against 82.4 predicted
Mean min-entropy per bit                       0.123 measured, 0.114
                                               predicted
=============================================  ============================

9. Rules for parts not built yet
================================

The rules below bind parts that are still to be drawn or written.

- The 16 switches and fev_arb_1 are stacked in one column of the block, one
  per row, so that each stage-to-stage pair is a mirrored pair of straight
  met2 wires about the common axis, on tracks a and b in turn (section 5).
