/* Pin capacitance */
library (x) {
  orcap_extrapolated : false;
  nom_voltage : 1.8;
}
