/* C2's RESET_B groups from ihp_async_typ_1p20V_25C.lib with a garbled pulse width */
library (c2_reset_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }
  lu_table_template (related_first_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.6");
  }
  cell (C2) {
    area : 32.6592;
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0035061;
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.091797, 0.53711", \
            "0.18848, 0.60156");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.063477, -0.17334", \
            "-0.1543, -0.2627");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : recovery_falling;
        rise_constraint (related_first_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.090332, 0.18701", \
            "0.53711, 0.6001");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.1327, 0.51#611");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.001, 0.1");
          values ("0.15524, 0.41425", \
            "0.39856, 0.6627");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.001, 0.1");
          values ("0.10742, 0.45555", \
            "0.21432, 0.56907");
        }
      }
    }
  }
}
