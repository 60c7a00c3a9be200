/* Test library holding a made-up corvane_tiehi in the form of the characteriser's output. The values are made up. */
library (corvane_case_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (corvane_tiehi) {
    area : 5.2416;
    cell_leakage_power : 17.5;
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
}
