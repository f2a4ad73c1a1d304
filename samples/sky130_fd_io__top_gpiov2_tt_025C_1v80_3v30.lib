/* Pin capacitance of sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30, written by orcap::liberty
 * from ngspice runs on the extracted netlist, state oe off.
 * Library-level values from the kit's sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib.
 */
library (orcap_sky130_fd_io__top_gpiov2_tt_025C_1v80_3v30) {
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
  nom_temperature : 25;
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
  operating_conditions (tt_025C_1v80_3v30) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_1v80_3v30;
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
        capacitance : 0.007800;
        rise_capacitance : 0.006967;
        fall_capacitance : 0.006530;
        rise_capacitance_range (0.006379, 0.007157);
        fall_capacitance_range (0.006326, 0.007846);
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.007011;
        rise_capacitance : 0.006151;
        fall_capacitance : 0.005682;
        rise_capacitance_range (0.005487, 0.006393);
        fall_capacitance_range (0.005435, 0.007449);
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.010396;
        rise_capacitance : 0.009552;
        fall_capacitance : 0.009115;
        rise_capacitance_range (0.008958, 0.009726);
        fall_capacitance_range (0.008904, 0.010413);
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
      capacitance : 0.036033;
      rise_capacitance : 0.033952;
      fall_capacitance : 0.033320;
      rise_capacitance_range (0.030752, 0.036638);
      fall_capacitance_range (0.031131, 0.041912);
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.043315;
      rise_capacitance : 0.043177;
      fall_capacitance : 0.041665;
      rise_capacitance_range (0.041407, 0.043401);
      fall_capacitance_range (0.041152, 0.045088);
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.063624;
      rise_capacitance : 0.063668;
      fall_capacitance : 0.061683;
      rise_capacitance_range (0.056707, 0.064067);
      fall_capacitance_range (0.056373, 0.063478);
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.027802;
      rise_capacitance : 0.027749;
      fall_capacitance : 0.027231;
      rise_capacitance_range (0.027194, 0.027882);
      fall_capacitance_range (0.027023, 0.029132);
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.043010;
      rise_capacitance : 0.043046;
      fall_capacitance : 0.040334;
      rise_capacitance_range (0.039847, 0.043463);
      fall_capacitance_range (0.039601, 0.046550);
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.011992;
      rise_capacitance : 0.013010;
      fall_capacitance : 0.010777;
      rise_capacitance_range (0.011015, 0.013054);
      fall_capacitance_range (0.009505, 0.013136);
    }
    pin ("VTRIP_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.008109;
      rise_capacitance : 0.007272;
      fall_capacitance : 0.006835;
      rise_capacitance_range (0.006684, 0.007448);
      fall_capacitance_range (0.006631, 0.008154);
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.024049;
      rise_capacitance : 0.024317;
      fall_capacitance : 0.023580;
      rise_capacitance_range (0.023461, 0.024481);
      fall_capacitance_range (0.023295, 0.025031);
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.005656;
      rise_capacitance : 0.005593;
      fall_capacitance : 0.005218;
      rise_capacitance_range (0.005133, 0.005681);
      fall_capacitance_range (0.005072, 0.006078);
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.007552;
      rise_capacitance : 0.006820;
      fall_capacitance : 0.005815;
      rise_capacitance_range (0.005376, 0.009711);
      fall_capacitance_range (0.004748, 0.007983);
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.028333;
      rise_capacitance : 0.028235;
      fall_capacitance : 0.026320;
      rise_capacitance_range (0.025767, 0.028552);
      fall_capacitance_range (0.025690, 0.029522);
    }
    pin ("INP_DIS") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.007836;
      rise_capacitance : 0.006917;
      fall_capacitance : 0.006478;
      rise_capacitance_range (0.006323, 0.007095);
      fall_capacitance_range (0.006270, 0.007810);
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.022146;
      rise_capacitance : 0.020713;
      fall_capacitance : 0.016931;
      rise_capacitance_range (0.016918, 0.021252);
      fall_capacitance_range (0.014951, 0.025977);
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.043635;
      rise_capacitance : 0.040847;
      fall_capacitance : 0.040014;
      rise_capacitance_range (0.038549, 0.045318);
      fall_capacitance_range (0.038240, 0.049387);
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.008336;
      rise_capacitance : 0.007526;
      fall_capacitance : 0.007103;
      rise_capacitance_range (0.006947, 0.007682);
      fall_capacitance_range (0.006892, 0.008293);
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.018383;
      rise_capacitance : 0.017570;
      fall_capacitance : 0.017133;
      rise_capacitance_range (0.016880, 0.017729);
      fall_capacitance_range (0.016825, 0.018355);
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
      capacitance : 1.850129;
      rise_capacitance : 1.667258;
      fall_capacitance : 1.721070;
      rise_capacitance_range (1.066094, 1.761030);
      fall_capacitance_range (1.063640, 1.788712);
      orcap_miller_rise : 0.038356;
      orcap_miller_fall : 0.033577;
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
      capacitance : 0.155514;
      rise_capacitance : 0.152495;
      fall_capacitance : 0.149910;
      rise_capacitance_range (0.131242, 0.156554);
      fall_capacitance_range (0.131120, 0.152649);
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
      capacitance : 0.148764;
      rise_capacitance : 0.145688;
      fall_capacitance : 0.143091;
      rise_capacitance_range (0.123366, 0.149783);
      fall_capacitance_range (0.123143, 0.145877);
    }
  }
}
