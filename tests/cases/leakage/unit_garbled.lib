library (leakage_unit) {
  time_unit : "1ps";
  leakage_power_unit : "1 pWatt";
  cell (ANY) {
  }
}
