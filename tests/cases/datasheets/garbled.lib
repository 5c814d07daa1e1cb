/* a Liberty cut off inside a pin group */
library (sera_typ_1p20V_25C) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  cell (sera_fa_even_1) {
    area : 108.864;
    pin (A) {
      direction : input;
      capacitance : 0.0135
