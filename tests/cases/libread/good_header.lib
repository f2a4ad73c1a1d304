/* Written for the libread tests: a small well-formed pad library */
library (orcap_small) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1000, FF) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_derate_from_library : 0.5 ;
  nom_process : 1 ;
  nom_temperature : 025 ;
  nom_voltage : 1.8 ;
  voltage_map (VCCD, 1.8) ;
  voltage_map ("VDDIO", 3.30) ;
  voltage_map (VSSIO, 0) ;
  operating_conditions (typical) { process : 1 ; temperature : 25 ; voltage : 1.80 ; }
  default_operating_conditions : typical
  input_voltage (CORE) { vil : 0.54 ; vih : 1.26 ; vimax : 1.89 ; vimin : -0.09 ; }
  type (sel_bus) { base_type : array ; bit_width : 2 ; bit_from : 1 ; bit_to : 0 ; downto : true ; }
  cell (small_pad) {
    area : 100 ;
    pg_pin (VDDIO) { voltage_name : VDDIO ; pg_type : primary_power ; }
    bus (SEL) {
      bus_type : sel_bus ; direction : input ; related_power_pin : VCCD ;
      pin ("SEL[1]") { capacitance : 0.002 ; }
      pin ("SEL[0]") { capacitance : 0.003 ; related_power_pin : VDDIO ; }
    }
    pin (PAD) {
      direction : inout ; three_state : "OE_N" ; is_pad : true ; capacitance : 1.25 ;
      timing () { related_pin : "OE_N" ; values ("1, 2", \
        "3, 4") ; }
    }
  }
}
