/****************************************************************
 * index_cut.lib  Liberty file cut inside its last cell
 ****************************************************************/
library (rcwdrv_case) {
  cell (case_inv) {
    area : 2 ;
    pin (Y) {
      direction : output ;
      timing () {
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 1.6") ;
          index_2 ("0.003, 0.03, 0.25") ;
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ;
        }
      }
    }
