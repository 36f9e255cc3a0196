/* Recheck case: the same tables with the related pin's transition first */
library (recheck_case) {
  delay_model : table_lookup;
  time_unit : "1ps";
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
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("5, 20");
    index_2 ("5, 10");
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
          index_1 ("5, 20");
          index_2 ("5, 10");
          values ( \
            "5.8594, 4", \
            "6.5, 4.75" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 10");
          values ( \
            "8.0391, 7", \
            "9, 7.5" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 10");
          values ( \
            "3.125, 4", \
            "2.5, 3.5" \
          );
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("5, 20");
          index_2 ("5, 10");
          values ( \
            "-2.6367, -1.5", \
            "-3, -2" \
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
