/* A small library in the layout of the kit's
   sequential libraries */
library (small_SEQ_TT) {
  /* Small header for the reader tests */
  comment : "";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : \
    90;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  operating_conditions (PVT_0P63V_100C) {
    process : 1;
    temperature : 100;
    voltage : 0.63;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20");
    index_2 ("5, 10, \
              20");
  }
  power_lut_template (passive_power_template_3x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
  }
  normalized_driver_waveform (waveform_template_name) {
    driver_waveform_name : "PreDriver20.5:rise";
    index_1 ("5, 10");
    values ( \
      "0, 0.375", \
      "0, 0.75" \
    );
  }
  cell (DFFa) {
    area : 0.2;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("5, 10, 20");
          index_2 ("5, 10, 20");
          values ( \
            "1, 2, 3", \
            "4, 5, 6", \
            "7, 8, 9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        /* this table takes its indices from the template */
        rise_constraint (constraint_template_3x3) {
          values ( \
            "11, 12, 13", \
            "14, 15, 16", \
            "17, 18, 19" \
          );
        }
      }
      internal_power () {
        rise_power (passive_power_template_3x1) {
          index_1 ("5, 10, 20");
          values ("0.1, 0.2, 0.3");
        }
      }
    }
  }
  cell (DFFb) {
    area : 0.3;
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          values ("21, 22, 23", "24, 25, 26", "27, 28, 29");
        }
      }
    }
  }
}
