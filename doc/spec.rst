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
Signal pins                            li1, each over an access point (site centre, met1 track 1 to 9)
Nwell                                  y from 1.745 um to 4.125 um, 0.18 um past each side
HVI (mask hint)                        y from -0.16 um to 4.125 um, 0.18 um past each side
PSDM (mask hint)                       y from 0 to 0.51 um and from 1.745 um to the top, full width
NSDM (mask hint)                       y from 0.51 um to 1.745 um (to 3.69 um in fev_tap_1), full width
HVNTM (mask hint)                      y from 0.57 um to 1.59 um, full width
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
fev_xcbit_1 equalised level      0.9 min    lower of Q and QN over VPWR while EQ is high
fev_xcbit_1 split                0.9 min    output difference over VPWR after a release
                                            nudged by 1 uA, each way
fev_xcbit_1 resolve time         3 ns max   EQ falling to the resolving output at 1.5 V,
                                            with the 1 uA nudge
===============================  =========  ===============================================

5. Cells
========

The cells built so far are listed below. Every cell has VGND and VPWR
besides the ports shown.

============  =====  =============  ===================================================
Cell          Sites  Ports          Function
============  =====  =============  ===================================================
fev_inv_2     5      A Y            Y = !A, two fingers (Wn 0.65 um, Wp 1.6 um each)
fev_nand2_1   8      A EN Y         Y = !(A & EN), ring-oscillator stage; the A nfets
                                    sit next to Y in the stack
fev_pufsw_1   21     IT IB C OT OB  OT = !(C ? IB : IT), OB = !(C ? IT : IB); both
                                    paths invert
fev_arb_1     22     T B Q QN       cross-coupled NAND latch, each node buffered;
                                    Q = QN = 0 at idle, Q = 1 when T rises first,
                                    QN = 1 when B rises first
fev_xcbit_1   15     EQ Q QN        EQ = 1 holds both nodes low (Q = QN = 1); on
                                    release the pair resolves to Q = !QN
fev_tap_1     2      none           N-tap to VPWR, P-tap to VGND
============  =====  =============  ===================================================

fev_pufsw_1, fev_arb_1 and fev_xcbit_1 are drawn as one half and its mirror
image about the vertical centre line. The two wires that cross the centre
are mirror images on neighbouring met1 tracks, with VPWR on the far side of
each, so that both see the same neighbours. The tracks are listed below.

============  ==============  ===========================================
Cell          Crossing pair   VPWR beside it
============  ==============  ===========================================
fev_pufsw_1   tracks 7, 8     shield lines on tracks 6 and 9
fev_arb_1     tracks 8, 9     shield line on track 7, the VPWR rail above
fev_xcbit_1   tracks 7, 8     shield lines on tracks 6 and 9
============  ==============  ===========================================
 The outputs of fev_pufsw_1 lie at the x of their own
side's input (OT over IT, OB over IB), so that stacked switches connect by
straight mirrored met2.

6. Characterisation
===================

Liberty is characterised on the netlist that signoff extract writes, with
the kit's continuous device models of each corner. Delays are measured at
50 % of VPWR and slews from 20 % to 80 %, driven by a straight ramp. Each
table has 7 input slews (0.02, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.5 ns) and 7
loads, the largest being the cell's max_capacitance, and holds the slowest
side state that the arc allows. The Verilog specify delays are the tt
tables at an input slew of 0.1 ns and a load of 0.01 pF.

The output limits are listed below.

============  ================
Cell          max_capacitance
============  ================
fev_inv_2     0.15 pF
fev_nand2_1   0.10 pF
fev_pufsw_1   0.05 pF
fev_arb_1     0.08 pF
fev_xcbit_1   0.08 pF
============  ================

fev_arb_1 is a latch with no combinational function, so its Liberty gives
the arcs T to Q with B low and B to QN with T low. fev_xcbit_1 has pins,
capacitance and leakage at EQ = 1 but no arcs, because its release is
decided by mismatch and noise.

7. Rules for parts not built yet
================================

The rules below bind parts that are still to be drawn or written.

- The 16 switches and fev_arb_1 are stacked in one column of the block, one
  per row, so that each stage-to-stage pair is a mirrored met2 pair about the
  common axis.
- An arbiter response is valid when the captured Q and QN of fev_arb_1
  differ, and unresolved when they are equal (at idle T = B = 0 both read 0).
- The mismatch study adds each instance's arbiter offset, found by bisection
  with the same mismatch draw as its chain, to the stage delay sum before the
  sign of a response is taken.
