/* Pin capacitance of sky130_fd_io__top_gpiov2 at tt_125C_1v80_3v30, written by orcap::liberty
 * from ngspice runs on the extracted netlist, state oe off.
 */
library (x) {
  define (orcap_extrapolated, library, boolean);
  orcap_extrapolated : false;
  nom_temperature : 125;
}
