==========================
Fevrin design review
==========================

Each finding below gives the failing case, its severity, the fix, and the test
or run that covers it. Rows 1 to 13 are the findings of the design review of
the Fevrin architecture, held before any design work, and rows 14 to 16 come
from a second reading of the plan and specification, in which nothing was
simulated. Rows 17 to 19 were found while building the library. Rows 20 to
24 are the findings of a review of the block plan, held after the central
cells were built, that the balance benches and the redrawn switch answer.
Rows 25 to 28 were found while building the platform and the routed block,
row 29 is the review's finding on the tap-pitch test rows, and row 30 was
found in the routed block. Row 31 was found at the review of the routed
block's report. Rows 32 to 36 and row 40 are findings of the review of the
plan for in-block skew, challenge entry, datasheets and the mismatch study.
Rows 37 to 39 were found while building the mismatch study of the chain. A
row whose cover belongs to a part not built yet says so and stays open,
with its row in signoff/pending.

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
     - make block: every row of fev_shuttle starts and ends with
       fev_tap_1, taps sit at both ends of every fixed group row, the
       tapcell distance of 29.28 um follows from the computed pitch
       (checks/tappitch.tcl, tests/test_tappitch.py), and signoff routed
       passes Magic's full-style DRC (LU.3, LU.2, nwell.4)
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
       check; signoff abutment, which lays fev_fill_1 between two other cells
       in 20 neighbour pairs in R0 and MX rows, and signoff drc, which places
       it between fev_inv_2 cells (pass)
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
     - fev_arb_1 is drawn so (signoff lvs and logic pass); the arbiter
       bench holds bias_fev_arb_1 with Q and QN loaded alike (signoff spec);
       make skew bisects the bias with the block's capture loads (in-block
       skew report, section 4: -0.015 ps at tt_025C_3v30 and -0.024 ps at
       ss_100C_3v00)
   * - 6
     - router-drawn stage nets differ by microns, 1 to 3 ps per switch
     - high
     - stage nets made short and alike by placement; as-placed skew
       reported per switch
     - the skew bench holds skew_fev_pufsw_1 with the next switch as load
       (signoff spec); doc/reports/block.md from make block gives each
       stage's two extracted net capacitances, all within 28 aF, and the
       in-block skew report from make skew the skew of every switch as
       routed (switches 0 to 14 within the limit; stage 15 pending through
       its falling edges, skew:stage_15)
   * - 7
     - the reset challenge adds every stage's skew coherently
     - medium
     - challenge register resets to all-crossed; the study reports the
       worst challenge
     - make mismatch: the mismatch report gives the expected uniformity of
       the reset challenge, both coherent challenges and the worst one from
       the nominal chain (section 6: reset 49.2 %, worst 48.9 %, at commit
       1f33508 on the block with the challenge entry; reset 48.4 % and worst
       60.3 % before it, on the code of commit 9843446);
       tests/test_mismatch_report.py:
       test_worst_challenge_in_both_orders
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
     - make mismatch: the bit array's part of the mismatch report (values,
       offsets, flip probabilities and min-entropy of 64 bits, row 40)
   * - 10
     - fev_dfrtp_1's reset arc has no rising edge, so its imbalance is
       undefined
     - medium
     - imbalance taken only over arcs with both output edges
     - the balance bench measures only arcs with both output edges, and the
       balance report fails on a lone edge; the flop itself is open (pending
       cell:fev_dfrtp_1)
   * - 11
     - the installed tech writes the boundary on 235/4 and uses 81/4 as the
       STDCELL marker
     - medium
     - FIXED_BBOX and MASKHINTS_STDCELL set over the cell box
     - signoff lef and drc on every cell (pass); checks/techtable.tcl reports
       the renamed layer in doc/reports/techtable.md
       (tests/test_techtable.py)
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
       gives stage nets of W + b - a and W + a - b, which differ by twice the
       difference of a and b;
       1.92 um uses the whole 0.5 ps budget
     - high
     - the 16 switches and the arbiter are stacked in one column, one per
       row, on a common vertical axis; each output pin lies at the x of the
       same side's input pin, so each stage pair is a mirrored met2 pair
     - the column pin plan of row 21 (checks/column_pins.tcl on the library
       LEF); make block places the column on one axis (signoff routed
       passes)
   * - 15
     - the plan flags a response unresolved when the two capture flops
       disagree, but a resolved arbiter gives Q and QN that differ and an
       idle or metastable one gives equal outputs
     - high
     - a response is valid when captured Q and QN differ, unresolved when
       equal; tested with T first, B first and no launch
     - tests/test_arbiter_flag.py simulates the extracted fev_arb_1 with
       its Q and QN captured by two extracted fev_dfrtp_1 on one clock, with
       T first, B first and no launch, and reads the flag from the two
       captured outputs; fev_shuttle's response_valid is the exclusive OR
       of the two capture flops
   * - 16
     - the mismatch model sums stage delays only and leaves out each
       arbiter's own offset, so uniformity and Hamming distance look better
       than the circuit
     - medium
     - each seed's arbiter offset found by bisection with the same mismatch
       draw and added to the delay sum
     - make mismatch bisects the offset of each of 16 seeds with its chain
       run's draws (sigma 1.604 ps, mismatch report section 3, on the code
       of commit 9843446) and adds it before the response's sign is taken;
       tests/test_mismatch_report.py:
       test_unequal_instances_agree_with_the_model_in_both_orders and
       test_instance_with_all_ones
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
     - signoff drc, lvs and faults on both cells (pass); signoff spec holds
       bias_fev_arb_1 on the arbiter bench, and the mismatch report gives the
       bits' bisected offsets (section 12) beside the nominal bias of the
       in-block skew report
   * - 20
     - no p/n ratio puts the first fev_pufsw_1 in the band at both corners:
       its falling output ran through two 0.44 um nfets in series and slowed
       by 51 % from tt to ss against 6 % for the rise
     - high
     - an inverter after each mux, so that each output edge holds one n and
       one p transition; both paths become non-inverting
     - balance_fev_pufsw_1 at both corners from the balance bench (signoff
       spec)
   * - 21
     - IT and OT of fev_pufsw_1 shared one x, so a straight met2 stage net
       into an R0 row ran over the row's own OT via, a short in every other
       row of the column
     - high
     - stage nets alternate between two adjacent met2 tracks; IT, OT and T
       each offer a via on both, at separate heights, and IB, OB and B are
       mirrored
     - checks/column_pins.tcl on lef/fev_pufsw_1.lef and lef/fev_arb_1.lef
       (tests/test_column_pins.py); make block routes the column with all 16
       stage pairs as straight mirrored met2 (signoff routed passes)
   * - 22
     - fev_arb_1 (22 sites) and fev_pufsw_1 (21 sites) could never share a
       centre line, because their centres differed by half a site
     - high
     - fev_arb_1 redrawn on 21 sites, its T and B on the switch's tracks
     - checks/column_pins.tcl refuses cells of unequal site parity
       (tests/test_column_pins.py)
   * - 23
     - the balance report reads signoff's report.json, which exists only
       after signoff run, so a report written by make fails on a fresh
       clone, and a second signoff run breaks the CI budget
     - medium
     - make test writes the report after signoff run, from that run's
       folder, and CI prints its list of misses
     - .ci/run on a fresh clone (checks/balance_report.tcl,
       tests/test_balance_report.py)
   * - 24
     - 0.5 ps of switch skew is only about 20 to 40 aF of one-sided load, a
       fraction of a micron of met1, so a report of net lengths cannot hold
       the budget
     - high
     - the skew bench prints the skew's sensitivity to load on OT, and the
       specification states the wire budget it gives
     - the skew bench (signoff spec) and doc/reports/balance.md; make block
       writes each stage's two extracted net capacitances against 28 aF in
       doc/reports/block.md, with every stage net checked against a second
       extraction (row 31)
   * - 25
     - a block placed and routed without fill cells fails signoff's routed
       check at empty sites (nwell.2a, nwell.1, psdm.1, psdm.2 between cells,
       and nwell islands with no tap)
     - high
     - fev_fill_1 and fev_fill_2 are the platform's fill cells, and every
       row starts and ends with fev_tap_1
     - make block and signoff routed (pass)
   * - 26
     - OpenROAD routes a stage net with no regard for its mirror, jogging
       0.48 to 1.44 um on met1 in 11 of 16 pairs
     - high
     - met1 routing blockages in each switch close the other track of each
       stage pin, so that every stage net changes track at every stage;
       all 16 pairs are then straight mirrored met2
     - build/block/stage_nets.md and doc/reports/block.md from make block;
       the stages whose nets still differed by more than 28 aF were closed
       by the challenge entry of row 30
   * - 27
     - the router prefers access points off tracks a and b: the outer li1
       bar of OT and OB at x 0.24 um, and the met1 crossing wires that the
       LEF of fev_pufsw_1 counts as part of IT and IB
     - medium
     - the LEF of every cell is written with Magic's lef write -pinonly, so
       that a pin is its labelled li1 box and the rest of its net an
       obstruction; met1 blockages leave each switch pin one track
     - make block: every stage pair routes as straight mirrored met2
       (build/block/stage_nets.md), and signoff lef and routed pass
   * - 28
     - the tap distance must be safe before the largest pitch is computed,
       although tapcell rounds it down and staggers inner rows at twice the
       distance
     - high
     - first 14 um, which left no diffusion more than 13.99 um from a
       contact; now 29.28 um, the largest distance whose rounded and
       staggered taps keep every shared well's contacts within the computed
       pitch
     - tests/test_tappitch.py (hand calculation of 29.28 um); signoff
       routed, whose Magic full-style DRC holds LU.3 and LU.2 on the block
       (pass)
   * - 29
     - test rows built with tapcell cannot show a pitch one site too wide:
       tapcell rounds its distance down to whole tap widths and staggers
       inner rows, so a planted pitch of 63 sites comes out as 62 again and
       the fault passes for the wrong reason
     - high
     - the test structure fev_taprows places its taps at exact site
       positions by the project's own placement, in five rows R0, MX, R0,
       MX, R0, at the computed pitch of 62 sites
     - signoff drc on fev_taprows (pass) and signoff faults: tap_pitch_wide
       and tap_removed each fail drc:fev_taprows/LU.3
   * - 30
     - the challenge wires reach the C pin at the centre of each switch on
       met1 through one half of the switch, so in the routed block with the
       challenge register seven stages carry 36 to 59 aF more on one net
       than on its mirror, above the 28 aF budget
     - high
     - each challenge bit drives C through a named fev_inv_1 placed FIRM
       left of the column, and the placement step draws each C net as
       special routing across the whole switch, met3 mirrored about the
       axis with a via stack on the axis down to C (row 36); met2 is
       blocked within 4.8 um of the stage tracks on both sides of the
       column, and met1 beside the capture risers
     - doc/reports/block.md from make block at commit fb2d0fa: 15 of 16
       stage pairs equal, stage 15 23.7 aF apart through a met1 jog of
       net23 in the arbiter's row, none over 28 aF; signoff routed (pass)
   * - 31
     - the block report checked one stage net against a hand figure from
       the technology LEF that left out vias and coupling, and accepted an
       extracted figure from 0.5 to 2.0 times it, so an extraction that
       halved every capacitance (ratio 0.73) would have passed
     - high
     - Magic extracts the block's routed wires a second time from the DEF,
       and every stage net's OpenRCX figure must lie between 0.57 and 1.15
       times Magic's, a bound that puts a halved or doubled extraction
       outside it
     - make block writes the comparison in doc/reports/block.md (stage nets
       0.66 to 0.80 at commit 6ea15ef, 0.65 to 0.71 at commit fb2d0fa);
       tests/test_block_report.py:
       test_scaled_routed_extraction_fails (the routed block's SPEF halved
       and doubled, both fail), test_scaled_synthetic_extraction_fails,
       test_just_past_each_bound and test_open_route_fails_the_second_extraction
   * - 32
     - fev_tap_1, fev_fill_1 and fev_fill_2 are not characterised and the
       hd tt Liberty has no tap or fill, so a datasheet writer that fails on
       a cell missing from the Liberty fails 3 of the 12 pages, and the
       rebuilt check and CI with them
     - high
     - the three pages come from the LEF and the cells' rail-current rows,
       with the hd cell's LEF size as context; the Makefile names the cells
       that the Liberty does not hold, any other cell missing from it fails
       the writer, and so does one of the three with a signal pin or with no
       bench row
     - tests/test_datasheet.py: test_missing_characterised_cell_fails,
       test_tap_and_fills_need_no_liberty_cell,
       test_rail_cell_without_its_bench_row_fails and
       test_cell_with_signal_pins_cannot_be_a_rail_cell; signoff rebuilt
       holds doc/datasheets to the pages that make builds (passes)
   * - 33
     - the in-block skew study as first planned ran each challenge pattern
       and edge of the routed chain in an ngspice start of its own (8 runs
       of 2 to 3 minutes) and bisected the arbiter's bias in the whole chain
       (14 runs a corner), about 84 CPU-minutes against the 5 minutes that
       CI gives to skew
     - high
     - both challenge patterns and both edges of a corner run as successive
       launches in one ngspice start, and the bias is bisected on a cut
       netlist of the arbiter, the last stage nets and the capture flops;
       make skew prints its own time, and CI shows it
     - make skew (checks/skew_run.tcl), whose report lists every run and
       took 261 s on two cores at commit f8d5147
   * - 34
     - an offset applied at the launch to bisect the arbiter's bias carries
       all 16 stage skews to T and B and measures the chain's own skew
       with the bias, and the launch is one net that feeds IT and IB of
       stage 0, so no offset can be applied there
     - high
     - the bias with the capture loads is bisected on the cut netlist with
       the offset applied between the ramps at T and B
     - make skew: the bias row of the in-block skew report at both corners,
       and its bias check, which plants 2 ps at T in a copy of the bias
       testbench and requires the bias to move by -2 ps within 0.02 ps;
       tests/test_skew_report.py: test_bias_check_bounds
   * - 35
     - the 30 % cross-check of in-block skew first compared a stage's skew
       with its stage net difference times the bench sensitivity, which
       fails on a correct run once the stages are balanced (about 10 aF,
       0.16 ps), and its crossed formula had the opposite sign of the
       bench's
     - medium
     - one sign, IT path minus IB path as the skew testbench gives it, for
       both patterns; the cross-check plants 100 aF on OT of one stage in a
       copy of the chain netlist at ss and requires that stage's skew to
       move by the bench sensitivity times the load within 30 %, up for a
       straight launch and down for a crossed one
     - make skew fails when the cross-check misses (stage 8 moved 1.00
       times the expected 1.756 ps at commit f8d5147);
       tests/test_skew_report.py: test_cross_check_bounds,
       test_cross_check_fails_on_a_swapped_sense and
       test_crossed_stage_is_read_through_its_crossing
   * - 36
     - the challenge cannot reach C on the axis as planned: C is driven by a
       Yosys inverter whose generated name the placement step cannot find
       and which placement puts anywhere, one met2 axis track cannot carry
       16 nets through the column, and a met3 wire arriving from one side
       crosses one half's stage wires only (about 12 aF a crossing)
     - high
     - the 16 C drivers are instantiated by hand (chain[k].cross_driver),
       kept from resizing and placed FIRM beside the column, and each C net
       is drawn as special routing that crosses the whole switch, met3 from
       side to side and a via stack on the axis
     - doc/reports/block.md from make block at commit fb2d0fa (16 of 16
       stage pairs within 28 aF) and signoff routed (pass); the in-block
       skew report from make skew on the merged layout puts switches 0 to
       14 within 0.044 ps at tt_025C_3v30 and 0.064 ps at ss_100C_3v00, and
       stage 15 over the limit only through its falling edges, which reach
       the decided arbiter (pending skew:stage_15)
   * - 37
     - ngspice draws mismatch in netlist order, so an arbiter offset
       bisected on the cut netlist with the chain's seed belongs to another
       chip than the chain run's
     - high
     - every device of the cut is given by alter the threshold shift that
       the same device drew in the instance's chain run, and the bias run
       prints the values back
     - make mismatch fails unless every bias run and every check run carries
       its chain run's draws (16 of 16 seeds, to 4.0e-16, mismatch report
       section 3); tests/test_mismatch_run.py:
       test_cut_takes_the_chain_runs_draws and
       test_seed_repeats_its_draws_and_another_differs;
       tests/test_mismatch_report.py: test_bias_run_with_other_draws_fails
   * - 38
     - a straight stage's difference moves by -0.35 ps per ps of the
       difference that arrives at it in the routed chain (-0.04 for a
       crossed one), because the unselected branch of each straight half
       has its data transistor on the mux node (XN3, XP3, XN8, XP8 of
       fev_pufsw_1); the additive model misses 7 of 8 full simulations, by
       up to 20.1 ps, and early stages count for less than late ones
     - high
     - none in the study: its figures stand as the additive model's, and
       the model check is a listed miss (pending miss:mismatch_model); with
       the select transistor on the mux node in every branch the slope of
       the hand netlist falls from -0.6 to under 0.05 ps/ps, a change to
       fev_pufsw_1 that is not made here
     - make mismatch: the mismatch report's model check and slopes (section
       4, at commit 1f33508); tests/test_mismatch_checks.py:
       test_every_check_passes (xfail); tests/test_mismatch_switch.py
   * - 39
     - the hand check of the spread, 30 % of sqrt(16) times the population's
       per-stage sigma, misses 3 of 16 instances (0.66, 1.30 and 1.32
       times), since one instance's 32 stage differences scatter about the
       population's sigma
     - medium
     - each instance's spread is also held to its own exact prediction for
       uniform random challenges, within 10 %; the hand check is a listed
       miss (pending miss:mismatch_spread)
     - make mismatch: the mismatch report's hand check (section 5, every
       instance within 5 % of its own prediction, at commit 1f33508);
       tests/test_mismatch_checks.py:
       test_spread_agrees_with_each_instance_own_prediction and
       test_every_check_passes (xfail); tests/test_mismatch_report.py:
       test_hand_check_just_past_each_side and
       test_own_spread_matches_every_challenge_by_hand
   * - 40
     - a pair offset of 21.6 mV sigma against about 1.6 mV of noise (a probe
       at tt with 40 seeds, not project code) leaves most bits of the array
       far from metastability, so the array gives little entropy, and the
       mismatch study had no measure of how little
     - medium
     - no change to fev_xcbit_1, whose bits serve as a second
       identification source while the rings give entropy. The study
       bisects every bit's offset, releases every bit 20 times with the
       devices' thermal noise, and reports the flip probabilities, the
       min-entropy and the bits within three noise sigma
     - make bits at commit 62f53ef: offset sigma 0.911 uA, 7.5 times the
       calibrated noise sigma of 0.122 uA, 21 of 64 bits within three
       sigma, mean min-entropy 0.123 bit measured and 0.114 predicted, and
       an equalise rms 1.04 times sqrt(kT/C); tests/test_bits_report.py,
       tests/test_bits_run.py and tests/test_bits_netlist.py
