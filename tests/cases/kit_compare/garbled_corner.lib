/* Written for the kit_compare tests: our small pad whose corner name has a letter O for the zero of 025C */
library (orcap_small_pad_tt_025C_1v80_3v30) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  voltage_map (VCCD, 1.8) ;
  voltage_map (VDDIO, 3.3) ;
  voltage_map (VSSIO, 0) ;
  operating_conditions (tt_O25C_1v80_3v30) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.8 ;
  }
  default_operating_conditions : tt_O25C_1v80_3v30 ;
  cell (small_pad) {
    area : 100 ;
    pin (OUT) {
      direction : input ;
    }
    pin (PAD) {
      direction : inout ;
      is_pad : true ;
      capacitance : 0.0300 ;
      rise_capacitance : 0.0280 ;
      fall_capacitance : 0.0320 ;
      rise_capacitance_range (0.0270, 0.0310) ;
      fall_capacitance_range (0.0300, 0.0340) ;
    }
  }
}
