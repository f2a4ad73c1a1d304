library (cap_unseen_case) {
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
  voltage_map (VCCHIB, 1.8);
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  cell (sky130_fd_io__top_gpiov2) {
    area : 1;
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      capacitance : 0.035;
      rise_capacitance : 0.033;
      fall_capacitance : 0.037;
      rise_capacitance_range (0.030, 0.038);
      fall_capacitance_range (0.032, 0.040);
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      capacitance : 0.035;
      rise_capacitance : 0.033;
      fall_capacitance : 0.037;
      rise_capacitance_range (0.030, 0.038);
      fall_capacitance_range (0.032, 0.040);
    }
    pin ("IN") {
      direction : output;
      related_power_pin : VCCHIB;
    }
  }
}
