library (kit_sdfbbp_1_pins) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  cell (sg13g2_sdfbbp_1) {
    area : 50;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("-0.04, -0.03", "-0.06, -0.05");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("-0.02, -0.01", "-0.08, -0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.1, 0.08", "0.2, 0.18");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.12, 0.1", "0.24, 0.22");
        }
      }
    }
    pin (SCD) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("-0.04, -0.03", "-0.06, -0.05");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("-0.02, -0.01", "-0.08, -0.07");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.1, 0.08", "0.2");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.12, 0.1", "0.24, 0.22");
        }
      }
    }
    pin (SCE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.1, 0.08", "0.2, 0.18");
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.12, 0.1", "0.24, 0.22");
        }
      }
    }
  }
}
