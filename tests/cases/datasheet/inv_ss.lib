/* Hand-made library for the datasheet writer's tests: one fev_inv_1
   whose tables have a 3x3 grid around 0.1 ns and 0.01 pF. */

library (probe__ss_100C_3v00) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  operating_conditions (ss_100C_3v00) {
    process : 1 ;
    temperature : 100 ;
    voltage : 3.0 ;
  }
  default_operating_conditions : ss_100C_3v00 ;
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
            "0.15, 0.18, 0.45", \
            "0.165, 0.195, 0.465", \
            "0.21, 0.24, 0.54" ) ;
        }
        rise_transition (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.06, 0.09, 0.3", \
            "0.075, 0.105, 0.315", \
            "0.12, 0.15, 0.36" ) ;
        }
        cell_fall (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.135, 0.165, 0.405", \
            "0.15, 0.18, 0.42", \
            "0.195, 0.225, 0.495" ) ;
        }
        fall_transition (timing_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.045, 0.075, 0.27", \
            "0.06, 0.09, 0.285", \
            "0.105, 0.135, 0.33" ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (power_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.105, 0.1065, 0.108", \
            "0.102, 0.1035, 0.105", \
            "0.099, 0.1005, 0.102" ) ;
        }
        fall_power (power_3x3) {
          index_1 ("0.05, 0.1, 0.2") ;
          index_2 ("0.005, 0.01, 0.05") ;
          values ( \
            "0.03, 0.0315, 0.033", \
            "0.027, 0.0285, 0.03", \
            "0.024, 0.0255, 0.027" ) ;
        }
      }
    }
  }
}
