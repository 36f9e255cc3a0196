/* One cell of the kit's sequential library, cut down; leakage in nW */
library (kit_small) {
  time_unit : "1ps";
  leakage_power_unit : "1nW";
  default_cell_leakage_power : 0;
  lu_table_template (mpw_constraint_template_3x1) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 320");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916
    leakage_power () {
      value : 192.231;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(CLK * D * !QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 205.309;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 230.672;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 231.711;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 214.981;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        sdf_cond : "D";
        timing_type : min_pulse_width;
        when : "D";
        rise_constraint (mpw_constraint_template_3x1) {
          index_1 ("5, 10, 320");
          values ( \
            "35.4004, 35.4004, 321.045" \
          );
        }
        fall_constraint (mpw_constraint_template_3x1) {
          index_1 ("5, 10, 320");
          values ( \
            "21.9727, 21.9727, 321.045" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_cond : "~D";
        timing_type : min_pulse_width;
        when : "!D";
        rise_constraint (mpw_constraint_template_3x1) {
          index_1 ("5, 10, 320");
          values ( \
            "28.0762, 28.0762, 330.0" \
          );
        }
        fall_constraint (mpw_constraint_template_3x1) {
          index_1 ("5, 10, 320");
          values ( \
            "25.9399, 25.9399, 321.045" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("10.0");
        }
      }
    }
  }
}
