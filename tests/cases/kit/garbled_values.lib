library (garbled_values) {
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20");
    index_2 ("5, 10, 20");
  }
  cell (DFFa) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ("1, 2, 3", "4, 5", "7, 8, 9");
        }
      }
    }
  }
}
