/* Written for the kit_compare tests: our small pad at ss, -40 C, VCCD 1.60 V, VDDIO 1.65 V */
library (orcap_small_pad_ss_n40C_1v60_1v65) {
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
  nom_temperature : -40 ;
  nom_voltage : 1.6 ;
  voltage_map (VCCD, 1.6) ;
  voltage_map (VDDIO, 1.65) ;
  voltage_map (VSSIO, 0) ;
  operating_conditions (ss_n40C_1v60_1v65) {
    process : 1 ;
    temperature : -40 ;
    voltage : 1.6 ;
  }
  default_operating_conditions : ss_n40C_1v60_1v65 ;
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
