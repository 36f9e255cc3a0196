/* Recheck case: the same values in ns */
library (recheck_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.005, 0.01");
    index_2 ("0.005, 0.02");
  }
  cell (LATCHa) {
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.005, 0.01");
          index_2 ("0.005, 0.02");
          values ( \
            "0.0058594, 0.0065", \
            "0.004, 0.00475" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.005, 0.01");
          index_2 ("0.005, 0.02");
          values ( \
            "0.0080391, 0.009", \
            "0.007, 0.0075" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.005, 0.01");
          index_2 ("0.005, 0.02");
          values ( \
            "0.003125, 0.0025", \
            "0.004, 0.0035" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.005, 0.01");
          index_2 ("0.005, 0.02");
          values ( \
            "-0.0026367, -0.003", \
            "-0.0015, -0.002" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
