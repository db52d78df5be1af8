/****************************************************************
 * escaped_quotes.lib  escaped quotes and braces inside strings
 ****************************************************************/
library (rcwdrv_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1,pf) ;
  comment : "not a cell: \"cell (case_ghost) {\"" ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (case_one) {
    area : 1 ;
    cell_footprint : "one \" } quote" ;
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 1.1") ;
          index_2 ("0.001, 0.11") ;
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
  cell (case_two) {
    area : 2 ;
    cell_footprint : "two \"}\" quotes" ;
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 1.2") ;
          index_2 ("0.002, 0.12") ;
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
  cell (case_backslash) {
    area : 3 ;
    cell_footprint : "ends in a backslash \\" ;
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x2) {
          index_1 ("0.03, 1.3") ;
          index_2 ("0.003, 0.13") ;
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
}
