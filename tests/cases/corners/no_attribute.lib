/* Pin capacitance */
library (x) {
  nom_temperature : 125;
}
