library (miller_case) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VDDIO, 3.3);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  define (orcap_miller_rise, pin, float);
  define (orcap_miller_fall, pin, float);
  cell (sky130_fd_io__top_gpiov2) {
    area : 1;
    pin ("PAD") {
      direction : inout;
      related_power_pin : VDDIO;
      capacitance : 1.850;
      rise_capacitance : 1.667;
      fall_capacitance : 1.721;
      rise_capacitance_range (1.066, 1.761);
      fall_capacitance_range (1.064, 1.789);
      orcap_miller_rise : 0.040;
      orcap_miller_fall : 0.030;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VDDIO;
      capacitance : 0.035;
    }
  }
}
