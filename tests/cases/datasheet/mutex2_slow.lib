/* MUTEX2 at slow_1p08V_125C, cut down from the Liberty file that char/liberty.tcl wrote from the schematic: tables keep the points 20 and 80 ps, 5 and 40 fF */
library (ihp_async_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }
  lu_table_template (pulse_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.6");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
  }
  cell (MUTEX2) {
    area : 29.0304;
    cell_leakage_power : 976.32;
    leakage_power () {
      value : 571.23;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 1042;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 1042;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 1113.2;
      when : "R1&R2&G1&!G2";
    }
    leakage_power () {
      value : 1113.2;
      when : "R1&R2&!G1&G2";
    }
    pin (R1) {
      direction : input;
      capacitance : 0.0030911;
      rise_capacitance : 0.0030382;
      rise_capacitance_range (0.0019492, 0.0032585);
      fall_capacitance : 0.003144;
      fall_capacitance_range (0.0020669, 0.0032741);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("-0.0015282, -0.0015259");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("0.0020147, 0.0020154");
        }
      }
    }
    pin (R2) {
      direction : input;
      capacitance : 0.0030911;
      rise_capacitance : 0.0030382;
      rise_capacitance_range (0.0019492, 0.0032585);
      fall_capacitance : 0.003144;
      fall_capacitance_range (0.0020669, 0.0032741);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("-0.0015282, -0.0015259");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("0.0020147, 0.0020154");
        }
      }
    }
    pin (G1) {
      direction : output;
      state_function : "IG1";
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R2";
        sdf_cond : "!R2";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.20833, 0.7274", \
            "0.23024, 0.74897");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12555, 0.84389", \
            "0.12564, 0.84394");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12082, 0.34281", \
            "0.14703, 0.36888");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.056306, 0.34946", \
            "0.056643, 0.34959");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12404, 0.36337", \
            "0.15041, 0.38967");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.061683, 0.35857", \
            "0.061916, 0.35863");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.2946, 0.81425", \
            "0.32037, 0.83996");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12556, 0.84389", \
            "0.12567, 0.84394");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "!R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0039229, 0.0032053", \
            "0.0037131, 0.0030596");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0065172, 0.0065539", \
            "0.0062927, 0.006283");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.014213, 0.014225", \
            "0.013936, 0.013881");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.013126, 0.012185", \
            "0.012822, 0.01188");
        }
      }
    }
    pin (G2) {
      direction : output;
      state_function : "IG2";
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!R1";
        sdf_cond : "!R1";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.20833, 0.7274", \
            "0.23024, 0.74897");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12555, 0.84389", \
            "0.12564, 0.84394");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12082, 0.34281", \
            "0.14703, 0.36888");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.056306, 0.34946", \
            "0.056643, 0.34959");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.2946, 0.81425", \
            "0.32037, 0.83996");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12556, 0.84389", \
            "0.12567, 0.84394");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.12404, 0.36337", \
            "0.15041, 0.38967");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.061683, 0.35857", \
            "0.061916, 0.35863");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "!R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0039229, 0.0032053", \
            "0.0037131, 0.0030596");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0065172, 0.0065539", \
            "0.0062927, 0.006283");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.013126, 0.012185", \
            "0.012822, 0.01188");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.014213, 0.014225", \
            "0.013936, 0.013881");
        }
      }
    }
    pin (IG1) {
      direction : internal;
      internal_node : "IG1";
    }
    pin (IG2) {
      direction : internal;
      internal_node : "IG2";
    }
    statetable ("R1 R2", "IG1 IG2") {
      table : "L L : - - : L L, \
               H L : - - : H L, \
               L H : - - : L H, \
               H H : L L : X X, \
               H H : H L : N N, \
               H H : L H : N N";
    }
  }
}
