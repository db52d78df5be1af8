/****************************************************************
 * drivers.lib  made-up inverters and buffer for the mapping test
 ****************************************************************/
library (rcwdrv_mapping_case) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.5 ;
  nom_temperature : 25 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  lu_table_template (case_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (case_inv_1) {
    area : 2 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.001, 0.1") ;
          values ("0.03, 0.61", "0.09, 0.70") ;
        }
        rise_transition (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.001, 0.1") ;
          values ("0.02, 0.93", "0.11, 0.95") ;
        }
        cell_fall (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.001, 0.1") ;
          values ("0.02, 0.42", "0.07, 0.51") ;
        }
        fall_transition (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.001, 0.1") ;
          values ("0.01, 0.64", "0.08, 0.66") ;
        }
      }
    }
  }
  cell (case_inv_4) {
    area : 5 ;
    pin (A) {
      direction : input ;
      capacitance : 0.008 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.004, 0.4") ;
          values ("0.03, 0.62", "0.10, 0.71") ;
        }
        rise_transition (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.004, 0.4") ;
          values ("0.02, 0.94", "0.12, 0.96") ;
        }
        cell_fall (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.004, 0.4") ;
          values ("0.02, 0.43", "0.08, 0.52") ;
        }
        fall_transition (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.004, 0.4") ;
          values ("0.01, 0.65", "0.09, 0.67") ;
        }
      }
    }
  }
  cell (case_buf_2) {
    area : 4 ;
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.002, 0.2") ;
          values ("0.08, 0.66", "0.17, 0.78") ;
        }
        rise_transition (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.002, 0.2") ;
          values ("0.02, 0.91", "0.04, 0.92") ;
        }
        cell_fall (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.002, 0.2") ;
          values ("0.09, 0.55", "0.19, 0.68") ;
        }
        fall_transition (case_2x2) {
          index_1 ("0.02, 0.8") ;
          index_2 ("0.002, 0.2") ;
          values ("0.01, 0.62", "0.03, 0.63") ;
        }
      }
    }
  }
}
