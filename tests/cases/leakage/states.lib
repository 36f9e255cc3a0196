/* Leakage groups in the layout of the kit's sequential libraries: one cell whose states the
   reader takes, and one cell for each kind of when that it must refuse */
library (leakage_states) {
  leakage_power_unit : "1pW";
  cell (DFFHQNx1_ASAP7_75t_R) {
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
      value : 231.711;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 229.737;
      related_pg_pin : VDD;
    }
  }
  cell (UNCLOSED) {
    leakage_power () {
      when : "(CLK * D * !QN";
      related_pg_pin : VDD;
    }
  }
  cell (UNKNOWN_PIN) {
    leakage_power () {
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * E * !QN)";
      related_pg_pin : VDD;
    }
  }
  cell (NOT_PRODUCT) {
    leakage_power () {
      when : "(CLK + D) * QN";
      related_pg_pin : VDD;
    }
  }
  cell (TWICE) {
    leakage_power () {
      when : "(CLK * D * !D * QN)";
      related_pg_pin : VDD;
    }
  }
  cell (NO_INPUT) {
    leakage_power () {
      when : "(CLK * QN)";
      related_pg_pin : VDD;
    }
  }
  cell (NO_OUTPUT) {
    leakage_power () {
      when : "(CLK * D)";
      related_pg_pin : VDD;
    }
  }
  cell (EMPTY_WHEN) {
    leakage_power () {
      when : "";
      related_pg_pin : VDD;
    }
  }
  cell (NO_SUPPLY) {
    leakage_power () {
      when : "(CLK * D * !QN)";
    }
  }
  cell (ONLY_GROUND) {
    leakage_power () {
      when : "(CLK * D * !QN)";
      related_pg_pin : VSS;
    }
  }
}
