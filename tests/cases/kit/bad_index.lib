library (bad_index) {
  time_unit : "1ps";
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20");
    index_2 ("5, ten, 20");
  }
  cell (DFFa) {
    area : 0.2;
  }
}
