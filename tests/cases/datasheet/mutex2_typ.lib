/* MUTEX2 at typ_1p20V_25C, cut down from the Liberty file that char/liberty.tcl wrote from the schematic: tables keep the points 20 and 80 ps, 5 and 40 fF */
library (ihp_async_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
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
    cell_leakage_power : 209.14;
    leakage_power () {
      value : 189.09;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 217.79;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 217.79;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 210.52;
      when : "R1&R2&G1&!G2";
    }
    leakage_power () {
      value : 210.52;
      when : "R1&R2&!G1&G2";
    }
    pin (R1) {
      direction : input;
      capacitance : 0.0032584;
      rise_capacitance : 0.0032019;
      rise_capacitance_range (0.0020393, 0.0034617);
      fall_capacitance : 0.0033148;
      fall_capacitance_range (0.0021599, 0.0034448);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("-0.0020468, -0.0020428");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("0.0026199, 0.0026218");
        }
      }
    }
    pin (R2) {
      direction : input;
      capacitance : 0.0032584;
      rise_capacitance : 0.0032019;
      rise_capacitance_range (0.0020393, 0.0034617);
      fall_capacitance : 0.0033148;
      fall_capacitance_range (0.0021599, 0.0034448);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("-0.0020468, -0.0020428");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08");
          values ("0.0026199, 0.0026218");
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
          values ("0.13163, 0.45813", \
            "0.15379, 0.48026");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.079733, 0.53694", \
            "0.079856, 0.53705");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.07837, 0.21027", \
            "0.10355, 0.23523");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.034411, 0.20845", \
            "0.035148, 0.20859");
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
          values ("0.080421, 0.22333", \
            "0.1058, 0.24861");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.037737, 0.2144", \
            "0.038264, 0.21466");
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
          values ("0.18685, 0.5137", \
            "0.2115, 0.53838");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.079719, 0.53694", \
            "0.079933, 0.53705");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "!R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0046963, 0.0048274", \
            "0.0044226, 0.0045435");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0082747, 0.008333", \
            "0.0079568, 0.0078917");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.017837, 0.017856", \
            "0.017427, 0.017375");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.016487, 0.016636", \
            "0.016022, 0.016047");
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
          values ("0.13163, 0.45813", \
            "0.15379, 0.48026");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.079733, 0.53694", \
            "0.079856, 0.53705");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.07837, 0.21027", \
            "0.10355, 0.23523");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.034411, 0.20845", \
            "0.035148, 0.20859");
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
          values ("0.18685, 0.5137", \
            "0.2115, 0.53838");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.079719, 0.53694", \
            "0.079933, 0.53705");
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
          values ("0.080421, 0.22333", \
            "0.1058, 0.24861");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.037737, 0.2144", \
            "0.038264, 0.21466");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "!R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0046963, 0.0048274", \
            "0.0044226, 0.0045435");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.0082747, 0.008333", \
            "0.0079568, 0.0078917");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.016487, 0.016636", \
            "0.016022, 0.016047");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08");
          index_2 ("0.005, 0.04");
          values ("0.017837, 0.017856", \
            "0.017427, 0.017375");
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
