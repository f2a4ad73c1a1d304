/* Written for the libread tests: the operating_conditions group is never closed */
library (orcap_garbled) {
  time_unit : "1ns" ;
  operating_conditions (typical) {
    temperature : 25 ;
  cell (small_pad) { area : 100 ; }
}
