/* Liberty whose cell_rise table holds a word among its numbers */
library (bad_number) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (corvane_inv_2) {
    area : 13.104;
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.001, 0.0648");
          values ("0.02, 0.11", "0.09, fast");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00452;
    }
  }
}
