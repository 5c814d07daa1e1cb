/* a Liberty with the library's units and no cell */
library (sera_slow_1p08V_125C) {
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
}
