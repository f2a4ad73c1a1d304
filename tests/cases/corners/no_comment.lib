library (x) {
  nom_temperature : 25;
}
