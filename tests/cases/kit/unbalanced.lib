library (unbalanced) {
  time_unit : "1ps";
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20");
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
  }
  cell (DFFa) {
    area : 0.2;
  }
}
