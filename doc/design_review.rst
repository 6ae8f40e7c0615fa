==========================
Fevrin design review
==========================

Each finding below gives the failing case, its severity, the fix, and the test
or run that covers it. Rows 1 to 13 are the findings of the design review of
the Fevrin architecture, held before any design work, and rows 14 to 16 come
from a second reading of the plan and specification, in which nothing was
simulated. Rows 17 to 19 were found while building the library. A row whose cover belongs to a part not built yet says so and
stays open, with its row in signoff/pending.

1. Findings
===========

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tapcell's -distance puts the first tap one pitch in (two in MX rows),
       so row ends and fixed groups are untapped and LU.3 fails
     - high
     - every row starts and ends with fev_tap_1, pitch given in microns,
       taps placed inside fixed groups, fev_tap_1 SYMMETRY X Y
     - open: the tap-pitch check and the routed block are not built
       (pending check:tappitch, block:fev_shuttle)
   * - 2
     - side keep-outs from same-layer spacing put fev_tap_1's P-tap 0.30 um
       from a neighbour's nfet (diff/tap.15b needs 0.37 um)
     - high
     - P-tap keeps 0.22 um from a side and lies 0.76 um below the lowest
       p-diffusion
     - rule ndiff_to_ptap_side of layout/check_template.tcl; signoff
       abutment on fev_inv_2 and fev_tap_1 (passes)
   * - 3
     - HVNTM written per cell leaves gaps under 0.70 um between cells
       (hvntm.2)
     - high
     - one HVNTM band from mask hints, kept 0.185 um clear of the P-tap
     - rules ptap_to_hvntm and hvntm_spacing_across_rail of the template
       check; signoff abutment (passes). The case with fev_fill_1 between two
       cells is open until the fill cells exist (pending cell:fev_fill_1)
   * - 4
     - an MX row above an R0 row puts nwells 2 Y_NW apart; nwell.8 needs
       2.0 um
     - high
     - Y_NW of at least 1.00 um (1.745 um chosen)
     - rule nwell_spacing_across_rail of the template check; signoff
       abutment, which stacks rows on shared rails (passes)
   * - 5
     - only Q of fev_arb_1 is loaded, biasing the arbiter by 10 to 40 ps
     - high
     - both latch nodes buffered by identical mirrored inverters, both
       outputs captured alike
     - fev_arb_1 is drawn so (signoff lvs and logic pass); the bias row needs
       the arbiter bench and the block's capture loads (pending
       fevrin:spec:bias_fev_arb_1, report:skew)
   * - 6
     - router-drawn stage nets differ by microns, 1 to 3 ps per switch
     - high
     - stage nets made short and alike by placement; as-placed skew
       reported per switch
     - fev_pufsw_1 puts each output over its own side's input for a
       stacked column, and shields its crossing wires with VPWR lines; the
       as-placed skew is open (pending report:skew, fevrin:spec:skew_fev_pufsw_1)
   * - 7
     - the reset challenge adds every stage's skew coherently
     - medium
     - challenge register resets to all-crossed; the study reports the
       worst challenge
     - open: pending report:mismatch
   * - 8
     - gencell raises small devices silently, so DRC faults planted through
       device sizes build clean cells
     - medium
     - cells are flattened after placement and faults cut the flat cell;
       the generator refuses W below 0.42 um and L below 0.50 um before
       gencell is called
     - tests/test_generator.py (refusal before gencell); signoff's faults
       check catches the three planted shapes by diff/tap.14, poly.8 and
       licon.11, and each fault's build confirms its shape in the GDS
   * - 9
     - kit mismatch fixes almost every fev_xcbit_1 bit
     - medium
     - noise runs report flip probability and min-entropy; the array is
       described as an identification source
     - open: pending report:mismatch
   * - 10
     - fev_dfrtp_1's reset arc has no rising edge, so its imbalance is
       undefined
     - medium
     - imbalance taken only over arcs with both output edges
     - open: pending bench:balance
   * - 11
     - the installed tech writes the boundary on 235/4 and uses 81/4 as the
       STDCELL marker
     - medium
     - FIXED_BBOX and MASKHINTS_STDCELL set over the cell box
     - signoff lef and drc on both cells (pass); the tech-table report is
       open (pending check:techtable)
   * - 12
     - gencell's own nwell reaches below the template band and notches
       against fev_tap_1
     - high
     - the generator erases every nwell and paints the one band in every cell
     - signoff drc and abutment on fev_inv_2 and fev_tap_1 (pass)
   * - 13
     - one ngspice start per arc and slew costs most of the CI budget
     - high
     - one deck per cell and corner, with the continuous model files only
     - char/characterise.tcl writes one deck per cell and corner and changes
       sources by alter, so the netlist is parsed once;
       tests/test_char.py compares one delay of the trimmed include with the
       whole library
   * - 14
     - fev_pufsw_1 mirrored about its centre line and abutted along a row
       gives stage nets of W + b - a and W + a - b, which differ by 2 |a - b|;
       1.92 um uses the whole 0.5 ps budget
     - high
     - the 16 switches and the arbiter are stacked in one column, one per
       row, on a common vertical axis; each output pin lies at the x of the
       same side's input pin, so each stage pair is a mirrored met2 pair
     - fev_pufsw_1 has OT at the x of IT and OB at the x of IB; the column
       placement is open (pending case:pufsw_column, block:fev_shuttle)
   * - 15
     - the plan flags a response unresolved when the two capture flops
       disagree, but a resolved arbiter gives Q and QN that differ and an
       idle or metastable one gives equal outputs
     - high
     - a response is valid when captured Q and QN differ, unresolved when
       equal; tested with T first, B first and no launch
     - tests/test_arbiter_flag.py simulates the extracted fev_arb_1 in the
       three cases and confirms the sense; the block's flag is open (pending
       case:flag_sense, block:fev_shuttle)
   * - 16
     - the mismatch model sums stage delays only and leaves out each
       arbiter's own offset, so uniformity and Hamming distance look better
       than the circuit
     - medium
     - each seed's arbiter offset found by bisection with the same mismatch
       draw and added to the delay sum
     - open: pending report:mismatch
   * - 17
     - two fev_tap_1 in adjacent rows, one tap width apart, met corner to
       corner with opposite implants (nsdm.1, psdm.1 in signoff's abutment)
     - high
     - every cell has a PSDM strip on the VGND edge and PSDM up to VPWR;
       the tap's NSDM stops 0.38 um below VPWR
     - signoff abutment (passes); rules psdm_strip_width and
       psdm_top_strip_width of the template check
   * - 18
     - Magic 8.3.629 keeps only the first box of a mask-hint property set
       after another property, which silently dropped implant bands
     - high
     - the generator allows one multi-box hint per cell and sets it before
       any other property
     - tests/test_generator.py refuses two multi-box hints; signoff drc and
       abutment on every cell (pass)
   * - 19
     - the crossing wires of fev_arb_1 and fev_xcbit_1 had different
       neighbours (a rail on one side only), which biases the arbiter and
       the bit in the nominal layout
     - medium
     - VPWR shield lines beside each crossing pair, as in fev_pufsw_1, so
       that each wire has the other wire on one side and VPWR on the other
     - signoff drc, lvs and faults on both cells (pass); the bias rows need
       the arbiter bench and the mismatch study (pending
       fevrin:spec:bias_fev_arb_1, report:mismatch)
