/* Hand-made library for the datasheet writer's tests: one fev_inv_1
   whose tables have a 3x3 grid around 0.1 ns and 0.01 pF. */

library (probe__tt_025C_3v30) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  operating_conditions (tt_025C_3v30) {
    process : 1 ;
    temperature : 25 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : tt_025C_3v30 ;
  lu_table_template (timing_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.1, 0.2") ;
    index_2 ("0.005, 0.01, 0.05") ;
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.1, 0.2") ;
    index_2 ("0.005, 0.01, 0.05") ;
  }

  cell (fev_inv_1) {
    area : 5.8608 ;
    cell_leakage_power : 0.2 ;
    leakage_power () {
      when : "!A" ;
      value : 0.1 ;
    }
    leakage_power () {
      when : "A" ;
      value : 0.3 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.005 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.05 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.1, 0.12, 0.3", \
            "0.11, 0.13, 0.31", \
            "0.14, 0.16, 0.36" ) ;
        }
        rise_transition (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.04, 0.06, 0.2", \
            "0.05, 0.07, 0.21", \
            "0.08, 0.1, 0.24" ) ;
        }
        cell_fall (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.09, 0.11, 0.27", \
            "0.1, 0.12, 0.28", \
            "0.13, 0.15, 0.33" ) ;
        }
        fall_transition (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.03, 0.05, 0.18", \
            "0.04, 0.06, 0.19", \
            "0.07, 0.09, 0.22" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (power_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.07, 0.071, 0.072", \
            "0.068, 0.069, 0.07", \
            "0.066, 0.067, 0.068" ) ;
        }
        fall_power (power_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.02, 0.021, 0.022", \
            "0.018, 0.019, 0.02", \
            "0.016, 0.017, 0.018" ) ;
        }
      }
    }
  }
}
