/* Pin capacitance */
library (x) {
  nom_voltage : 1.8;
}
