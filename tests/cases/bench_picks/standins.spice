* standins.spice  Ideal cells with set pin and edge delays

* Every input pin lags through its own first-order stage and every output
* slews on its own rise and fall time constants, all in ps on 1 fF nodes.
* An arc's delay is then about ln 2 times (pin + edge), so a slow pin
* dilutes the rise to fall ratio of its arcs. A stuck flag of 1 holds its
* output at VPWR. The test supplies each parameter as a global .param.

.func high(volts, supply) {1 / (1 + exp(-(volts - 0.5 * supply) / 0.05))}

*------------------------------------------------------------------------------
* Inverters
*------------------------------------------------------------------------------

.subckt fev_inv_2 A Y VGND VPWR
Cpin_a  a_late VGND 1f
Bpin_a  VGND a_late I = 1e-3 * v(A, a_late) / {inv_pin}

Cout    Y VGND 1f
Bout    VGND Y I = 1e-3 * ((1 - high(v(a_late, VGND), v(VPWR, VGND))) * v(VPWR, Y) / {inv_rise}
+                          - high(v(a_late, VGND), v(VPWR, VGND)) * v(Y, VGND) / {inv_fall})
.ends

.subckt fev_inv_1 A Y VGND VPWR
Cpin_a  a_late VGND 1f
Bpin_a  VGND a_late I = 1e-3 * v(A, a_late) / {inv_pin}

Cout    Y VGND 1f
Bout    VGND Y I = 1e-3 * ((1 - high(v(a_late, VGND), v(VPWR, VGND))) * v(VPWR, Y) / {inv_rise}
+                          - high(v(a_late, VGND), v(VPWR, VGND)) * v(Y, VGND) / {inv_fall})
.ends

*------------------------------------------------------------------------------
* Buffer
*------------------------------------------------------------------------------

.subckt fev_buf_4 A X VGND VPWR
Cpin_a  a_late VGND 1f
Bpin_a  VGND a_late I = 1e-3 * v(A, a_late) / {inv_pin}

Cout    X VGND 1f
Bout    VGND X I = 1e-3 * (high(v(a_late, VGND), v(VPWR, VGND)) * v(VPWR, X) / {inv_rise}
+                          - (1 - high(v(a_late, VGND), v(VPWR, VGND))) * v(X, VGND) / {inv_fall})
.ends

*------------------------------------------------------------------------------
* NAND2 with enable
*------------------------------------------------------------------------------

.subckt fev_nand2_1 A EN Y VGND VPWR
Cpin_a   a_late VGND 1f
Bpin_a   VGND a_late I = 1e-3 * v(A, a_late) / {nand_pin_a}
Cpin_en  en_late VGND 1f
Bpin_en  VGND en_late I = 1e-3 * v(EN, en_late) / {nand_pin_en}

Bup      up VGND V = {nand_stuck} + (1 - {nand_stuck})
+                    * (1 - high(v(a_late, VGND), v(VPWR, VGND)) * high(v(en_late, VGND), v(VPWR, VGND)))
Cout     Y VGND 1f
Bout     VGND Y I = 1e-3 * (v(up, VGND) * v(VPWR, Y) / {nand_rise} - (1 - v(up, VGND)) * v(Y, VGND) / {nand_fall})
.ends

*------------------------------------------------------------------------------
* Arbiter-PUF switch
*------------------------------------------------------------------------------

* OT = !(C ? IB : IT) and OB = !(C ? IT : IB). IT and C lag by a further
* factor (1 + sw_ib_lag) while IB is high, so the arcs that differ only in
* the level of IB get different ratios.
.subckt fev_pufsw_1 IT IB C OT OB VGND VPWR
Bib_level  ib_level VGND V = high(v(IB, VGND), v(VPWR, VGND))

Cpin_it    it_late VGND 1f
Bpin_it    VGND it_late I = 1e-3 * v(IT, it_late) / ({sw_pin_it} * (1 + {sw_ib_lag} * v(ib_level, VGND)))
Cpin_ib    ib_late VGND 1f
Bpin_ib    VGND ib_late I = 1e-3 * v(IB, ib_late) / {sw_pin_ib}
Cpin_c     c_late VGND 1f
Bpin_c     VGND c_late I = 1e-3 * v(C, c_late) / ({sw_pin_c} * (1 + {sw_ib_lag} * v(ib_level, VGND)))

Bit_on     it_on VGND V = high(v(it_late, VGND), v(VPWR, VGND))
Bib_on     ib_on VGND V = high(v(ib_late, VGND), v(VPWR, VGND))
Bc_on      c_on  VGND V = high(v(c_late, VGND), v(VPWR, VGND))

Bot_up     ot_up VGND V = 1 - (v(c_on, VGND) * v(ib_on, VGND) + (1 - v(c_on, VGND)) * v(it_on, VGND))
Bob_up     ob_up VGND V = {sw_ob_stuck} + (1 - {sw_ob_stuck}) * (1 - (v(c_on, VGND) * v(it_on, VGND) + (1 - v(c_on, VGND)) * v(ib_on, VGND)))

Cot        OT VGND 1f
Bot        VGND OT I = 1e-3 * (v(ot_up, VGND) * v(VPWR, OT) / {sw_ot_rise} - (1 - v(ot_up, VGND)) * v(OT, VGND) / {sw_ot_fall})
Cob        OB VGND 1f
Bob        VGND OB I = 1e-3 * (v(ob_up, VGND) * v(VPWR, OB) / {sw_ob_rise} - (1 - v(ob_up, VGND)) * v(OB, VGND) / {sw_ob_fall})
.ends

*------------------------------------------------------------------------------
* Flip-flop with active-low reset
*------------------------------------------------------------------------------

* The master follows D while CLK is low and the slave follows the master
* while CLK is high, each on a 0 to 1 V node with a 1 ps time constant.
* RESET_B low clears both. A dead clock flag of 1 keeps the slave shut, so
* Q stays at its reset level. The 1 TOhm leaks give a shut latch node a DC
* path, which the operating point needs, and take 1 ms to discharge it.
.subckt fev_dfrtp_1 CLK D RESET_B Q VGND VPWR
Cpin_clk  clk_late VGND 1f
Bpin_clk  VGND clk_late I = 1e-3 * v(CLK, clk_late) / {ff_pin}

Bclk_on   clk_on VGND V = (1 - {ff_clock_dead}) * high(v(clk_late, VGND), v(VPWR, VGND))
Bd_on     d_on   VGND V = high(v(D, VGND), v(VPWR, VGND))
Breset    reset  VGND V = 1 - high(v(RESET_B, VGND), v(VPWR, VGND))

Cmaster   master VGND 1f
Rmaster   master VGND 1T
Bmaster   VGND master I = 1e-3 * ((1 - v(reset, VGND)) * (1 - v(clk_on, VGND)) * (v(d_on, VGND) - v(master, VGND))
+                                 - v(reset, VGND) * v(master, VGND))
Cslave    slave VGND 1f
Rslave    slave VGND 1T
Bslave    VGND slave I = 1e-3 * ((1 - v(reset, VGND)) * v(clk_on, VGND) * (v(master, VGND) - v(slave, VGND))
+                                - v(reset, VGND) * v(slave, VGND))

Bup       up VGND V = {ff_stuck} + (1 - {ff_stuck}) * v(slave, VGND)
Cout      Q VGND 1f
Bout      VGND Q I = 1e-3 * (v(up, VGND) * v(VPWR, Q) / {ff_rise} - (1 - v(up, VGND)) * v(Q, VGND) / {ff_fall})
.ends
