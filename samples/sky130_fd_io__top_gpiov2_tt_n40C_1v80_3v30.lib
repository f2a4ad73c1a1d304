/* Pin capacitance of sky130_fd_io__top_gpiov2 at tt_n40C_1v80_3v30, written by orcap::liberty
 * from ngspice runs on the extracted netlist, state oe off.
 * Library-level values from the kit's sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib.
 */
library (orcap_sky130_fd_io__top_gpiov2_tt_n40C_1v80_3v30) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  define (orcap_extrapolated, library, boolean);
  define (orcap_miller_rise, pin, float);
  define (orcap_miller_fall, pin, float);
  orcap_extrapolated : false;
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
  nom_temperature : -40;
  nom_voltage : 1.8;
  voltage_map (VSS, 0);
  voltage_map (VCCD, 1.8);
  voltage_map (VCCHIB, 1.8);
  voltage_map (VDDA, 3.3);
  voltage_map (VDDIO, 3.3);
  voltage_map (VDDIO_Q, 3.3);
  voltage_map (VSSA, 0);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSWITCH, 3.3);
  operating_conditions (tt_n40C_1v80_3v30) {
    process : 1;
    temperature : -40;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_n40C_1v80_3v30;
  type (sky130_fd_io__top_gpiov2_dm_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell (sky130_fd_io__top_gpiov2) {
    area : 16000.000;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDDA) {
      voltage_name : VDDA;
      pg_type : primary_power;
    }
    pg_pin (VDDIO_Q) {
      voltage_name : VDDIO_Q;
      pg_type : primary_power;
    }
    pg_pin (VSWITCH) {
      voltage_name : VSWITCH;
      pg_type : primary_power;
    }
    pg_pin (VDDIO) {
      voltage_name : VDDIO;
      pg_type : primary_power;
    }
    pg_pin (VCCD) {
      voltage_name : VCCD;
      pg_type : primary_power;
    }
    pg_pin (VCCHIB) {
      voltage_name : VCCHIB;
      pg_type : primary_power;
    }
    pg_pin (VSSD) {
      voltage_name : VSSD;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO_Q) {
      voltage_name : VSSIO_Q;
      pg_type : primary_ground;
    }
    pg_pin (VSSA) {
      voltage_name : VSSA;
      pg_type : primary_ground;
    }
    pg_pin (VSSIO) {
      voltage_name : VSSIO;
      pg_type : primary_ground;
    }
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_dm_bus;
      pin ("DM[2]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.007718;
        rise_capacitance : 0.006825;
        fall_capacitance : 0.006495;
        rise_capacitance_range (0.006266, 0.006972);
        fall_capacitance_range (0.006315, 0.007389);
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.006930;
        rise_capacitance : 0.005999;
        fall_capacitance : 0.005647;
        rise_capacitance_range (0.005375, 0.006202);
        fall_capacitance_range (0.005423, 0.006761);
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.010314;
        rise_capacitance : 0.009410;
        fall_capacitance : 0.009081;
        rise_capacitance_range (0.008845, 0.009555);
        fall_capacitance_range (0.008894, 0.009970);
      }
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("PAD_A_ESD_0_H") {
      direction : inout;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : VSWITCH;
      related_ground_pin : VSSA;
      capacitance : 0.035942;
      rise_capacitance : 0.033918;
      fall_capacitance : 0.033174;
      rise_capacitance_range (0.030642, 0.035065);
      fall_capacitance_range (0.031171, 0.043386);
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.043184;
      rise_capacitance : 0.043016;
      fall_capacitance : 0.041562;
      rise_capacitance_range (0.041162, 0.043164);
      fall_capacitance_range (0.041188, 0.044118);
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.063351;
      rise_capacitance : 0.063411;
      fall_capacitance : 0.061570;
      rise_capacitance_range (0.056669, 0.064080);
      fall_capacitance_range (0.056728, 0.063018);
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.027741;
      rise_capacitance : 0.027669;
      fall_capacitance : 0.027166;
      rise_capacitance_range (0.027069, 0.027853);
      fall_capacitance_range (0.027043, 0.028725);
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.042740;
      rise_capacitance : 0.042571;
      fall_capacitance : 0.040183;
      rise_capacitance_range (0.039438, 0.042957);
      fall_capacitance_range (0.039578, 0.044856);
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.011881;
      rise_capacitance : 0.013030;
      fall_capacitance : 0.010558;
      rise_capacitance_range (0.010853, 0.013068);
      fall_capacitance_range (0.009491, 0.013175);
    }
    pin ("VTRIP_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.008028;
      rise_capacitance : 0.007130;
      fall_capacitance : 0.006800;
      rise_capacitance_range (0.006571, 0.007323);
      fall_capacitance_range (0.006620, 0.007701);
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.023988;
      rise_capacitance : 0.024223;
      fall_capacitance : 0.023512;
      rise_capacitance_range (0.023335, 0.024321);
      fall_capacitance_range (0.023316, 0.024588);
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.005574;
      rise_capacitance : 0.005452;
      fall_capacitance : 0.005183;
      rise_capacitance_range (0.005016, 0.005565);
      fall_capacitance_range (0.005068, 0.005731);
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.007486;
      rise_capacitance : 0.006839;
      fall_capacitance : 0.005686;
      rise_capacitance_range (0.005309, 0.009278);
      fall_capacitance_range (0.004742, 0.008865);
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.028123;
      rise_capacitance : 0.027872;
      fall_capacitance : 0.026241;
      rise_capacitance_range (0.025484, 0.028244);
      fall_capacitance_range (0.025649, 0.029161);
    }
    pin ("INP_DIS") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.007754;
      rise_capacitance : 0.006775;
      fall_capacitance : 0.006443;
      rise_capacitance_range (0.006211, 0.006924);
      fall_capacitance_range (0.006259, 0.007353);
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.021939;
      rise_capacitance : 0.020720;
      fall_capacitance : 0.016673;
      rise_capacitance_range (0.016833, 0.021245);
      fall_capacitance_range (0.014947, 0.027037);
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.043539;
      rise_capacitance : 0.040821;
      fall_capacitance : 0.039887;
      rise_capacitance_range (0.038424, 0.043059);
      fall_capacitance_range (0.038236, 0.051440);
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.008254;
      rise_capacitance : 0.007388;
      fall_capacitance : 0.007069;
      rise_capacitance_range (0.006834, 0.007519);
      fall_capacitance_range (0.006883, 0.007884);
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.018301;
      rise_capacitance : 0.017432;
      fall_capacitance : 0.017099;
      rise_capacitance_range (0.016774, 0.017562);
      fall_capacitance_range (0.016822, 0.017939);
    }
    pin ("IN") {
      direction : output;
      function : "(PAD&!INP_DIS)";
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
    }
    pin ("IN_H") {
      direction : output;
      function : "(PAD&!INP_DIS)";
      related_power_pin : VDDIO_Q;
      related_ground_pin : VSSD;
    }
    pin ("PAD") {
      direction : inout;
      function : "(OUT)";
      three_state : "OE_N";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      is_pad : true;
      capacitance : 1.839363;
      rise_capacitance : 1.665075;
      fall_capacitance : 1.721206;
      rise_capacitance_range (1.069237, 1.759046);
      fall_capacitance_range (1.066282, 1.784131);
      orcap_miller_rise : 0.037048;
      orcap_miller_fall : 0.032926;
    }
    pin ("TIE_LO_ESD") {
      direction : output;
      function : "0";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("AMUXBUS_A") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.155111;
      rise_capacitance : 0.152939;
      fall_capacitance : 0.150384;
      rise_capacitance_range (0.131397, 0.156468);
      fall_capacitance_range (0.131247, 0.152771);
    }
    pin ("TIE_HI_ESD") {
      direction : output;
      function : "1";
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.148360;
      rise_capacitance : 0.146148;
      fall_capacitance : 0.143587;
      rise_capacitance_range (0.123535, 0.149704);
      fall_capacitance_range (0.123293, 0.146005);
    }
  }
}
