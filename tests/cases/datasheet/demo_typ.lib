/* Made-up one-cell library for tests/datasheet.test */
library (demo_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  cell (HOLD) {
    area : 7.2576;
    leakage_power () {
      value : 100;
      when : "!D&!CLR_B&!Y";
    }
    leakage_power () {
      value : 200;
      when : "D&CLR_B&Y";
    }
    leakage_power () {
      value : 300;
      when : "!D&CLR_B&Y";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      internal_power () {
        rise_power (energy_2) {
          index_1 ("0.02, 0.08");
          values ("-0.0005, -0.0006");
        }
        fall_power (energy_2) {
          index_1 ("0.02, 0.08");
          values ("0.0007, 0.0008");
        }
      }
    }
    pin (CLR_B) {
      direction : input;
      capacitance : 0.0035;
      timing () {
        related_pin : "D";
        timing_type : recovery_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.11, 0.12", \
            "0.13, 0.44");
        }
      }
      timing () {
        related_pin : "CLR_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.05, 0.2");
        }
      }
    }
    pin (Y) {
      direction : output;
      state_function : "IY";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.1, 0.2", \
            "0.1234, 0.3456");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.03, 0.2", \
            "0.04, 0.25");
        }
      }
      timing () {
        related_pin : "CLR_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.07, 0.15", \
            "0.09, 0.17");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.02, 0.16", \
            "0.03, 0.18");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.011, 0.019", \
            "0.012, 0.021");
        }
      }
    }
    pin (IY) {
      direction : internal;
      internal_node : "IY";
    }
    statetable ("D CLR_B", "IY") {
      table : "- L : - : L, \
               H H : - : H, \
               L H : - : N";
    }
  }
}
