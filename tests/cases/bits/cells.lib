/* Liberty excerpt for tests/test_bits_netlist.py, written by hand */
library (fevrin_case) {
  capacitive_load_unit (1, pf) ;
  cell (fev_inv_1) {
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
  }
  cell (fev_nand2_1) {
    pin (A) {
      direction : input ;
      capacitance : 0.0074 ;
    }
    pin (EN) {
      direction : input ;
      rise_capacitance : 0.0076 ;
      capacitance : 0.0075 ;
    }
    pin (Y) {
      direction : output ;
    }
  }
}
