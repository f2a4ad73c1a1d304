/* Written for the kit_compare tests: the PAD pin group is never closed */
library (orcap_garbled_tt_025C_1v80_3v30) {
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  cell (small_pad) {
    area : 100 ;
    pin (PAD) {
      direction : inout ;
      capacitance : 0.0300 ;
  }
}
