/* Liberty cut off inside a cell */
library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (corvane_inv_2) {
    area : 13.104;
    pin (Y) {
      direction : "output"
