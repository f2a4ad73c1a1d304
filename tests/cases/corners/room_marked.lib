/* Pin capacitance of sky130_fd_io__top_gpiov2 at tt_025C_1v80_3v30, written by orcap::liberty
 * from ngspice runs on the extracted netlist, state oe off.
 * extrapolated: 25 C lies outside the kit's span -40 to 100 C.
 */
library (x) {
  define (orcap_extrapolated, library, boolean);
  orcap_extrapolated : true;
  nom_temperature : 25;
}
