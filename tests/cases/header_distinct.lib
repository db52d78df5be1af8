/****************************************************************
 * header_distinct.lib  Liberty header with every threshold distinct
 ****************************************************************/
library (rcwdrv_case) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1,pf) ;
  input_threshold_pct_rise      : 45 ;
  input_threshold_pct_fall      : 55 ;
  output_threshold_pct_rise     : 40 ;
  output_threshold_pct_fall     : 60 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_lower_threshold_pct_fall : 15 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_upper_threshold_pct_fall : 85 ;
  slew_derate_from_library      : 0.5 ;
  operating_conditions (case_typ) {
    process     : 1 ;
    temperature : 25 ;
    voltage     : 1.8 ;
  }
  cell (case_inv) {
    area : 1 ;
  }
}
