library (unclosed) {
  time_unit : "1ps";
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20");
  }
