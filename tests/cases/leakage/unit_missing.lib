library (leakage_unit) {
  time_unit : "1ps";
  cell (ANY) {
  }
}
