/* Pin capacitance of sky130_fd_io__top_gpiov2 at tt_125C_1v80_3v30, written by orcap::liberty
 * from ngspice runs on the extracted netlist, state oe off.
 * extrapolated: 125 C lies outside the kit's span -40 to 100 C.
 * Library-level values from the kit's sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib.
 */
library (orcap_sky130_fd_io__top_gpiov2_tt_125C_1v80_3v30) {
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
  orcap_extrapolated : true;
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
  nom_temperature : 125;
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
  operating_conditions (tt_125C_1v80_3v30) {
    process : 1;
    temperature : 125;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_125C_1v80_3v30;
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
        capacitance : 0.007934;
        rise_capacitance : 0.007131;
        fall_capacitance : 0.006642;
        rise_capacitance_range (0.006491, 0.007331);
        fall_capacitance_range (0.006317, 0.008143);
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.007145;
        rise_capacitance : 0.006320;
        fall_capacitance : 0.005797;
        rise_capacitance_range (0.005601, 0.006596);
        fall_capacitance_range (0.005426, 0.008138);
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : VCCD;
        related_ground_pin : VSSD;
        capacitance : 0.010530;
        rise_capacitance : 0.009715;
        fall_capacitance : 0.009228;
        rise_capacitance_range (0.009069, 0.009914);
        fall_capacitance_range (0.008896, 0.010694);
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
      capacitance : 0.036178;
      rise_capacitance : 0.034021;
      fall_capacitance : 0.033577;
      rise_capacitance_range (0.030931, 0.040039);
      fall_capacitance_range (0.031192, 0.038575);
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.043526;
      rise_capacitance : 0.043420;
      fall_capacitance : 0.041923;
      rise_capacitance_range (0.041753, 0.043508);
      fall_capacitance_range (0.041203, 0.045947);
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.064069;
      rise_capacitance : 0.063899;
      fall_capacitance : 0.062066;
      rise_capacitance_range (0.057079, 0.064115);
      fall_capacitance_range (0.056104, 0.064201);
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.027898;
      rise_capacitance : 0.027809;
      fall_capacitance : 0.027377;
      rise_capacitance_range (0.027315, 0.027963);
      fall_capacitance_range (0.027071, 0.029210);
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.043447;
      rise_capacitance : 0.043493;
      fall_capacitance : 0.040790;
      rise_capacitance_range (0.040548, 0.043981);
      fall_capacitance_range (0.039592, 0.046511);
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.012174;
      rise_capacitance : 0.012987;
      fall_capacitance : 0.011139;
      rise_capacitance_range (0.011204, 0.013037);
      fall_capacitance_range (0.009664, 0.013085);
    }
    pin ("VTRIP_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.008244;
      rise_capacitance : 0.007438;
      fall_capacitance : 0.006948;
      rise_capacitance_range (0.006796, 0.007694);
      fall_capacitance_range (0.006622, 0.008451);
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.024145;
      rise_capacitance : 0.024339;
      fall_capacitance : 0.023738;
      rise_capacitance_range (0.023576, 0.024446);
      fall_capacitance_range (0.023343, 0.025080);
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.005789;
      rise_capacitance : 0.005742;
      fall_capacitance : 0.005328;
      rise_capacitance_range (0.005246, 0.005842);
      fall_capacitance_range (0.005068, 0.006311);
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.007661;
      rise_capacitance : 0.006791;
      fall_capacitance : 0.006037;
      rise_capacitance_range (0.005472, 0.009553);
      fall_capacitance_range (0.004869, 0.007643);
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : VCCHIB;
      related_ground_pin : VSSD;
      capacitance : 0.028718;
      rise_capacitance : 0.028580;
      fall_capacitance : 0.026614;
      rise_capacitance_range (0.026313, 0.028811);
      fall_capacitance_range (0.025631, 0.030119);
    }
    pin ("INP_DIS") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.007970;
      rise_capacitance : 0.007082;
      fall_capacitance : 0.006591;
      rise_capacitance_range (0.006435, 0.007322);
      fall_capacitance_range (0.006262, 0.008111);
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : VDDIO;
      related_ground_pin : VSSIO;
      capacitance : 0.022481;
      rise_capacitance : 0.020701;
      fall_capacitance : 0.017371;
      rise_capacitance_range (0.017001, 0.023629);
      fall_capacitance_range (0.015275, 0.023623);
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : VDDA;
      related_ground_pin : VSSA;
      capacitance : 0.043787;
      rise_capacitance : 0.040881;
      fall_capacitance : 0.040244;
      rise_capacitance_range (0.038739, 0.048397);
      fall_capacitance_range (0.038377, 0.045679);
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.008471;
      rise_capacitance : 0.007687;
      fall_capacitance : 0.007214;
      rise_capacitance_range (0.007058, 0.007868);
      fall_capacitance_range (0.006884, 0.008535);
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      capacitance : 0.018517;
      rise_capacitance : 0.017729;
      fall_capacitance : 0.017242;
      rise_capacitance_range (0.016986, 0.017914);
      fall_capacitance_range (0.016812, 0.018652);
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
      capacitance : 1.864128;
      rise_capacitance : 1.666672;
      fall_capacitance : 1.715276;
      rise_capacitance_range (1.056684, 1.756831);
      fall_capacitance_range (1.054966, 1.793054);
      orcap_miller_rise : 0.040157;
      orcap_miller_fall : 0.033270;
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
      capacitance : 0.156081;
      rise_capacitance : 0.151625;
      fall_capacitance : 0.148974;
      rise_capacitance_range (0.130903, 0.156695);
      fall_capacitance_range (0.130866, 0.152167);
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
      capacitance : 0.149330;
      rise_capacitance : 0.144785;
      fall_capacitance : 0.142148;
      rise_capacitance_range (0.123036, 0.149910);
      fall_capacitance_range (0.122876, 0.145385);
    }
  }
}
