library (x) {
  orcap_extrapolated : false;
  nom_temperature : 25;
}
