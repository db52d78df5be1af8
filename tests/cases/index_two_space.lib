/****************************************************************
 * index_two_space.lib  two-space cells, the first without cell_rise
 ****************************************************************/
library (rcwdrv_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1,pf) ;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.5, 1, 2") ;
    index_2 ("0.05, 0.1, 0.2") ;
  }
  cell (case_tie) {
    area : 1 ;
    cell_footprint : "tie { open" ;
    pin (Y) {
      direction : output ;
      function : "1" ;
    }
  }
  /* cell (case_inv) { dont_use : true ; } */
  cell (case_inv) {
    /* } inside a comment */
    area : 2 ;
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.6") ;
          index_2 ("0.003, 0.03, 0.25") ;
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ;
        }
        rise_transition (delay_3x3) {
          index_1 ("0.04, 0.4, 3.2") ;
          index_2 ("0.006, 0.06, 0.5") ;
          values ("2, 3, 4", "5, 6, 7", "8, 9, 10") ;
        }
      }
    }
    pin (A) {
      direction : input ;
    }
  }
}
