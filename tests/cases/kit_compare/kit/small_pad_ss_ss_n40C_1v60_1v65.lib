/* Written for the kit_compare tests: a kit-like small pad at ss, -40 C, in ff, made-up values */
library (small_pad_ss_ss_n40C_1v60_1v65) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, ff) ;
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
  operating_conditions (ss_ss_1p60v_x_1p65v_n40C) {
    process : 1 ;
    temperature : -40 ;
    voltage : 1.6 ;
  }
  default_operating_conditions : ss_ss_1p60v_x_1p65v_n40C ;
  cell (small_pad) {
    area : 100 ;
    pin (OUT) {
      direction : input ;
      capacitance : 5.0 ;
    }
    pin (PAD) {
      direction : inout ;
      is_pad : true ;
      capacitance : 25.0 ;
      rise_capacitance : 35.0 ;
    }
  }
}
