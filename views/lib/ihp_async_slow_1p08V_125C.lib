/* ihp_async cells at slow_1p08V_125C, written by char/liberty.tcl from the runs of char/char.tcl */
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
  cell (C2) {
    area : 32.6592;
    cell_leakage_power : 563.17;
    leakage_power () {
      value : 512.74;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 529.03;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 529.03;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 634.69;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 522.63;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 593.04;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 593.04;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 643.29;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 643.29;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 430.94;
      when : "A&B&RESET_B&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029961;
      rise_capacitance : 0.0030116;
      rise_capacitance_range (0.0025401, 0.0031967);
      fall_capacitance : 0.0029807;
      fall_capacitance_range (0.0025826, 0.0031435);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00058994, -0.00060174, -0.00060641, -0.0006073, -0.00060656");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0010481, 0.0010494, 0.0010534, 0.0010542, 0.0010558");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.003056;
      rise_capacitance : 0.0030756;
      rise_capacitance_range (0.0025928, 0.0032623);
      fall_capacitance : 0.0030364;
      fall_capacitance_range (0.0026419, 0.0031966);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0005551, -0.00056667, -0.00057113, -0.00057169, -0.00057071");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.00098656, 0.00098628, 0.00098853, 0.00098871, 0.00099013");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0034155;
      rise_capacitance : 0.0034669;
      rise_capacitance_range (0.0031005, 0.0036175);
      fall_capacitance : 0.003364;
      fall_capacitance_range (0.0031096, 0.0034935);
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.24561, 0.59277", \
            "0.40674, 0.72461");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.10889, -0.2832", \
            "-0.25391, -0.41797");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.25439, 0.59131", \
            "0.41553, 0.72607");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.10889, -0.28613", \
            "-0.25244, -0.4209");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.22831, 0.71806");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00084394, -0.0008224, -0.0008144, -0.00080873, -0.00080379");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.00084298, 0.00082476, 0.0008146, 0.00080892, 0.00080421");
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.1657, 0.19959, 0.26622, 0.40447, 0.72548", \
            "0.19144, 0.22525, 0.29147, 0.42962, 0.75057", \
            "0.26127, 0.29505, 0.3616, 0.50008, 0.82097", \
            "0.37322, 0.41097, 0.4806, 0.62026, 0.94115", \
            "0.53615, 0.58801, 0.67036, 0.8136, 1.1353");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.049738, 0.082182, 0.15421, 0.33403, 0.7882", \
            "0.049893, 0.082458, 0.15476, 0.33431, 0.78825", \
            "0.050278, 0.082762, 0.15485, 0.33502, 0.78833", \
            "0.061618, 0.092401, 0.16084, 0.33679, 0.78837", \
            "0.09323, 0.12661, 0.18463, 0.34625, 0.79164");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.17396, 0.20656, 0.26369, 0.36935, 0.60468", \
            "0.20005, 0.23253, 0.28917, 0.3948, 0.63005", \
            "0.26784, 0.30028, 0.35739, 0.46355, 0.69861", \
            "0.37704, 0.41386, 0.47468, 0.58239, 0.81766", \
            "0.53318, 0.58364, 0.65774, 0.77224, 1.0095");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.04938, 0.075384, 0.12294, 0.23948, 0.54611", \
            "0.049453, 0.075628, 0.12368, 0.23995, 0.54614", \
            "0.049733, 0.075847, 0.12377, 0.24083, 0.54619", \
            "0.062153, 0.087073, 0.13129, 0.24369, 0.54664", \
            "0.095454, 0.12309, 0.15897, 0.25884, 0.55301");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16564, 0.19966, 0.26669, 0.40545, 0.72686", \
            "0.19123, 0.2252, 0.29183, 0.43049, 0.75184", \
            "0.2612, 0.2951, 0.36189, 0.50078, 0.82207", \
            "0.37301, 0.41072, 0.48019, 0.61996, 0.94118", \
            "0.53526, 0.58704, 0.66862, 0.81121, 1.1329");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.049718, 0.082107, 0.15401, 0.3339, 0.78819", \
            "0.049861, 0.082369, 0.15456, 0.33416, 0.78825", \
            "0.050096, 0.082586, 0.15462, 0.33487, 0.78831", \
            "0.06186, 0.092417, 0.16058, 0.33663, 0.78836", \
            "0.094813, 0.12776, 0.18444, 0.34617, 0.79176");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.17328, 0.20588, 0.26303, 0.3687, 0.60404", \
            "0.19934, 0.23183, 0.28847, 0.39411, 0.62937", \
            "0.2669, 0.29934, 0.35645, 0.46262, 0.69768", \
            "0.37555, 0.41233, 0.47308, 0.58079, 0.81605", \
            "0.53064, 0.58092, 0.65465, 0.76892, 1.0062");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.049402, 0.075377, 0.12292, 0.23947, 0.5461", \
            "0.049453, 0.075606, 0.12367, 0.23994, 0.54615", \
            "0.049774, 0.075819, 0.12374, 0.24081, 0.54621", \
            "0.06223, 0.087128, 0.13118, 0.24369, 0.54664", \
            "0.095514, 0.12284, 0.15867, 0.2586, 0.55308");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.26176, 0.30129, 0.36706, 0.4792, 0.71854", \
            "0.28717, 0.32653, 0.39176, 0.50392, 0.74314", \
            "0.36639, 0.40576, 0.47135, 0.5834, 0.82245", \
            "0.53483, 0.57398, 0.63946, 0.75213, 0.99139", \
            "0.88024, 0.93217, 1.0109, 1.1299, 1.3695");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.071186, 0.099448, 0.1413, 0.25375, 0.55698", \
            "0.071216, 0.09949, 0.1419, 0.25408, 0.55701", \
            "0.070965, 0.099443, 0.14202, 0.25544, 0.55704", \
            "0.072886, 0.10035, 0.14225, 0.25528, 0.55697", \
            "0.1105, 0.1372, 0.17002, 0.26798, 0.55955");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&B";
        sdf_cond : "A&B";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.18252, 0.21649, 0.28329, 0.42145, 0.74213", \
            "0.20766, 0.24172, 0.30846, 0.44663, 0.76729", \
            "0.26071, 0.29466, 0.36162, 0.50111, 0.82184", \
            "0.33799, 0.37438, 0.44351, 0.58365, 0.90475", \
            "0.44954, 0.49388, 0.57163, 0.71574, 1.0373");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.049712, 0.082139, 0.15407, 0.33398, 0.7882", \
            "0.049784, 0.082426, 0.15452, 0.33414, 0.78826", \
            "0.050294, 0.082724, 0.15475, 0.33495, 0.78831", \
            "0.055841, 0.088325, 0.15892, 0.33643, 0.78854", \
            "0.073893, 0.10806, 0.1754, 0.34424, 0.79044");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0059293, 0.006005, 0.0061057, 0.0061777, 0.0062056", \
            "0.0058912, 0.0059631, 0.0060519, 0.0061245, 0.0061569", \
            "0.0058059, 0.0058624, 0.0059609, 0.0061173, 0.0061741", \
            "0.0057541, 0.005781, 0.0058315, 0.0059083, 0.0059793", \
            "0.0059491, 0.0059072, 0.005913, 0.005975, 0.0060336");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0091229, 0.0092107, 0.0093174, 0.009385, 0.0094147", \
            "0.0090866, 0.0091694, 0.0092595, 0.0093276, 0.0093581", \
            "0.0089897, 0.0090553, 0.0091518, 0.0092338, 0.0092801", \
            "0.0089549, 0.0089784, 0.0090497, 0.0091626, 0.0092302", \
            "0.0092184, 0.0091501, 0.0091482, 0.009199, 0.0092648");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0059769, 0.0060665, 0.0062156, 0.0063545, 0.0064291", \
            "0.0059399, 0.006027, 0.0061641, 0.0063032, 0.0063816", \
            "0.0058675, 0.0059382, 0.0060706, 0.0062819, 0.0063857", \
            "0.0058357, 0.00587, 0.0059381, 0.0060518, 0.0061683", \
            "0.0060513, 0.0060113, 0.0060245, 0.0061036, 0.0061956");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0090543, 0.0091428, 0.0092514, 0.0093209, 0.0093519", \
            "0.0090166, 0.0091001, 0.0091924, 0.0092628, 0.0092946", \
            "0.0089152, 0.0089811, 0.009079, 0.009164, 0.0092119", \
            "0.0088762, 0.0088995, 0.0089712, 0.0090867, 0.0091559", \
            "0.0091368, 0.0090681, 0.0090665, 0.0091184, 0.009186");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.011324, 0.011401, 0.011546, 0.011667, 0.011756", \
            "0.011197, 0.011268, 0.0114, 0.011523, 0.011608", \
            "0.011115, 0.011176, 0.011303, 0.011418, 0.011512", \
            "0.011144, 0.011168, 0.011264, 0.011417, 0.01155", \
            "0.011696, 0.011613, 0.011616, 0.01172, 0.01186");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A&B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0062975, 0.006381, 0.0065042, 0.0065708, 0.0065595", \
            "0.0062691, 0.0063514, 0.0064695, 0.0065521, 0.0065465", \
            "0.0062031, 0.00627, 0.0063933, 0.0065793, 0.0066165", \
            "0.0061427, 0.0061951, 0.0062805, 0.0063853, 0.0064628", \
            "0.006267, 0.0062769, 0.006331, 0.0064277, 0.006518");
        }
      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    statetable ("A B RESET_B", "IQ") {
      table : "- - L : - : L, \
               H H H : - : H, \
               L L H : - : L, \
               H L H : - : N, \
               L H H : - : N";
    }
  }
  cell (C2A) {
    area : 25.4016;
    cell_leakage_power : 473.15;
    leakage_power () {
      value : 423.81;
      when : "!A&!P&!Q";
    }
    leakage_power () {
      value : 515.32;
      when : "!A&P&!Q";
    }
    leakage_power () {
      value : 513.38;
      when : "A&!P&!Q";
    }
    leakage_power () {
      value : 460.08;
      when : "A&!P&Q";
    }
    leakage_power () {
      value : 453.16;
      when : "A&P&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0041631;
      rise_capacitance : 0.0041143;
      rise_capacitance_range (0.003237, 0.0042961);
      fall_capacitance : 0.0042118;
      fall_capacitance_range (0.003327, 0.0043244);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0011886, -0.0011858, -0.0011832, -0.001181, -0.0011767");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0015968, 0.0015979, 0.0016012, 0.0016021, 0.0016043");
        }
      }
    }
    pin (P) {
      direction : input;
      capacitance : 0.0035714;
      rise_capacitance : 0.0039066;
      rise_capacitance_range (0.0032291, 0.004181);
      fall_capacitance : 0.0032362;
      fall_capacitance_range (0.0031991, 0.0032614);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00079733, -0.00080039, -0.00080357, -0.0008049, -0.00080604");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.00084221, 0.00083401, 0.00083239, 0.00083102, 0.00083009");
        }
      }
    }
    pin (Q) {
      direction : output;
      state_function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.11397, 0.1396, 0.19539, 0.32971, 0.65032", \
            "0.13724, 0.16273, 0.21844, 0.35277, 0.67343", \
            "0.2017, 0.22789, 0.28396, 0.41804, 0.73882", \
            "0.28773, 0.3173, 0.37527, 0.51131, 0.83195", \
            "0.41237, 0.45217, 0.517, 0.65305, 0.97403");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.038543, 0.066682, 0.14045, 0.33029, 0.78847", \
            "0.038791, 0.067, 0.14078, 0.33034, 0.78854", \
            "0.042386, 0.069184, 0.14142, 0.33089, 0.78877", \
            "0.055331, 0.078713, 0.14681, 0.33316, 0.7891", \
            "0.08322, 0.10484, 0.16192, 0.33828, 0.79215");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.10859, 0.1332, 0.18625, 0.31378, 0.61821", \
            "0.13571, 0.16021, 0.2131, 0.34055, 0.64496", \
            "0.20662, 0.23176, 0.28536, 0.41289, 0.71744", \
            "0.29847, 0.32744, 0.38366, 0.51301, 0.81734", \
            "0.44281, 0.48044, 0.54359, 0.6743, 0.97903");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.035244, 0.060874, 0.12716, 0.29716, 0.70733", \
            "0.035463, 0.061218, 0.12736, 0.29723, 0.70742", \
            "0.039178, 0.063378, 0.12811, 0.29751, 0.70759", \
            "0.052, 0.073997, 0.13461, 0.30018, 0.70791", \
            "0.080889, 0.10124, 0.15258, 0.30748, 0.71144");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.12458, 0.15027, 0.20612, 0.3404, 0.66094", \
            "0.14998, 0.17564, 0.23132, 0.36555, 0.68607", \
            "0.212, 0.23798, 0.29411, 0.42821, 0.74882", \
            "0.29862, 0.32766, 0.38589, 0.52189, 0.84257", \
            "0.41121, 0.44987, 0.51514, 0.65214, 0.97338");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.038524, 0.066676, 0.14043, 0.33029, 0.78846", \
            "0.038741, 0.06689, 0.14078, 0.33036, 0.78854", \
            "0.040883, 0.068193, 0.14109, 0.33074, 0.78863", \
            "0.050527, 0.076, 0.1458, 0.33252, 0.78886", \
            "0.076826, 0.10015, 0.1604, 0.33792, 0.79167");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0042463, 0.0043802, 0.0044863, 0.0045332, 0.004548", \
            "0.0040956, 0.0042076, 0.0043425, 0.0044221, 0.0044486", \
            "0.0039977, 0.0040825, 0.004171, 0.0041589, 0.0042141", \
            "0.0042117, 0.0042665, 0.0043652, 0.004464, 0.0045518", \
            "0.005158, 0.005166, 0.0052188, 0.0053153, 0.0054064");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0079916, 0.0081434, 0.0082383, 0.0082768, 0.0082992", \
            "0.0078964, 0.0080274, 0.0080887, 0.0081192, 0.008134", \
            "0.0076831, 0.0077984, 0.0079471, 0.0081092, 0.0081618", \
            "0.0076539, 0.0077266, 0.0078446, 0.0079704, 0.0080559", \
            "0.0086597, 0.0086807, 0.0087577, 0.0088777, 0.0089833");
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.004673, 0.0048137, 0.0049279, 0.0049696, 0.0049756", \
            "0.004606, 0.0047308, 0.004841, 0.0049059, 0.0049162", \
            "0.0044428, 0.0045435, 0.0046412, 0.0045951, 0.0046352", \
            "0.0043151, 0.0043869, 0.0045015, 0.0046094, 0.0046911", \
            "0.0043547, 0.0043756, 0.0044408, 0.004548, 0.004645");
        }
      }
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    statetable ("A P", "IQ") {
      table : "L - : - : L, \
               H H : - : H, \
               H L : - : N";
    }
  }
  cell (MUTEX2) {
    area : 29.0304;
    cell_leakage_power : 973.59;
    leakage_power () {
      value : 568.73;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 1038.9;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 1038.9;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 1110.7;
      when : "R1&R2&G1&!G2";
    }
    leakage_power () {
      value : 1110.7;
      when : "R1&R2&!G1&G2";
    }
    pin (R1) {
      direction : input;
      capacitance : 0.0026716;
      rise_capacitance : 0.002642;
      rise_capacitance_range (0.0017901, 0.0028149);
      fall_capacitance : 0.0027011;
      fall_capacitance_range (0.0018918, 0.0028231);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0011229, -0.0011208, -0.0011188, -0.0011168, -0.001113");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0015246, 0.0015245, 0.0015285, 0.0015299, 0.0015325");
        }
      }
    }
    pin (R2) {
      direction : input;
      capacitance : 0.0026773;
      rise_capacitance : 0.0026476;
      rise_capacitance_range (0.0017926, 0.0028211);
      fall_capacitance : 0.0027071;
      fall_capacitance_range (0.0018943, 0.0028295);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0011246, -0.0011224, -0.0011204, -0.0011185, -0.0011146");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0015262, 0.0015261, 0.0015301, 0.0015314, 0.0015341");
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
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16207, 0.22545, 0.37478, 0.74393, 1.6281", \
            "0.18514, 0.24826, 0.39716, 0.76631, 1.6505", \
            "0.2516, 0.31462, 0.46375, 0.83255, 1.717", \
            "0.3515, 0.41705, 0.56736, 0.93718, 1.8218", \
            "0.50774, 0.58145, 0.73279, 1.1037, 1.9888");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.066462, 0.14459, 0.34845, 0.86287, 2.0979", \
            "0.066587, 0.1447, 0.34856, 0.86293, 2.0979", \
            "0.067724, 0.14504, 0.34857, 0.86312, 2.098", \
            "0.076412, 0.14982, 0.3502, 0.86315, 2.098", \
            "0.099477, 0.16305, 0.35428, 0.8658, 2.0989");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.099932, 0.12975, 0.19432, 0.35161, 0.72847", \
            "0.12639, 0.15634, 0.22075, 0.37793, 0.75478", \
            "0.19574, 0.22716, 0.29244, 0.44939, 0.82625", \
            "0.2848, 0.32181, 0.39051, 0.54946, 0.92613", \
            "0.40924, 0.45888, 0.53671, 0.69759, 1.0752");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.033367, 0.064694, 0.14636, 0.35748, 0.86742", \
            "0.033633, 0.064951, 0.1466, 0.35759, 0.86749", \
            "0.03744, 0.067025, 0.14716, 0.35779, 0.86762", \
            "0.049984, 0.077022, 0.15258, 0.35955, 0.86772", \
            "0.075256, 0.10084, 0.16704, 0.36458, 0.87001");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.1009, 0.133, 0.20573, 0.38319, 0.75978", \
            "0.12747, 0.15974, 0.2324, 0.40975, 0.78629", \
            "0.19742, 0.23143, 0.30542, 0.48212, 0.85858", \
            "0.28857, 0.3304, 0.41021, 0.58702, 0.96344", \
            "0.41817, 0.47809, 0.56982, 0.74764, 1.1243");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.034762, 0.069693, 0.17291, 0.37905, 0.86827", \
            "0.034993, 0.069881, 0.17286, 0.379, 0.86828", \
            "0.039089, 0.072013, 0.17343, 0.37855, 0.86841", \
            "0.053656, 0.08572, 0.18029, 0.37855, 0.86832", \
            "0.084213, 0.11844, 0.1973, 0.38206, 0.86936");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.25029, 0.31642, 0.47049, 0.84287, 1.7281", \
            "0.27649, 0.34267, 0.49677, 0.86904, 1.7542", \
            "0.34547, 0.41167, 0.56555, 0.93751, 1.823", \
            "0.44559, 0.512, 0.66576, 1.0392, 1.9247", \
            "0.60379, 0.67272, 0.83219, 1.2121, 2.0987");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.066026, 0.14423, 0.34839, 0.86286, 2.0979", \
            "0.06613, 0.14429, 0.34852, 0.86293, 2.0979", \
            "0.066048, 0.14429, 0.34852, 0.86304, 2.098", \
            "0.066596, 0.14471, 0.34852, 0.8632, 2.0981", \
            "0.069318, 0.15125, 0.35925, 0.8699, 2.0983");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "!R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0052851, 0.0053612, 0.0053909, 0.0044832, -0.00066435", \
            "0.0051544, 0.0052183, 0.0052401, 0.0044052, -0.00062121", \
            "0.0051132, 0.0051632, 0.0051997, 0.004504, -0.00019154", \
            "0.0053571, 0.0053922, 0.005441, 0.00509, 0.0011711", \
            "0.0063713, 0.0063832, 0.0064179, 0.0063956, 0.0043314");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0065342, 0.006597, 0.0066216, 0.0066298, 0.0066319", \
            "0.0063691, 0.0064317, 0.0064166, 0.0064119, 0.0064155", \
            "0.0062836, 0.0063664, 0.0064431, 0.0065442, 0.0065592", \
            "0.0064947, 0.0065586, 0.006632, 0.0066841, 0.0067087", \
            "0.0074644, 0.0074958, 0.0075574, 0.0076227, 0.0076614");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.015481, 0.015782, 0.016023, 0.01613, 0.01618", \
            "0.015263, 0.015571, 0.015752, 0.015847, 0.015898", \
            "0.015011, 0.015372, 0.015642, 0.015764, 0.015822", \
            "0.015092, 0.015474, 0.015761, 0.015907, 0.015983", \
            "0.016028, 0.016408, 0.01669, 0.016835, 0.016913");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.014188, 0.014387, 0.014585, 0.013522, 0.0079918", \
            "0.013969, 0.014159, 0.014313, 0.013313, 0.0078816", \
            "0.013719, 0.013916, 0.014117, 0.013292, 0.0081815", \
            "0.013805, 0.013994, 0.014231, 0.013861, 0.0095643", \
            "0.014749, 0.014918, 0.015142, 0.015234, 0.012944");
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
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16136, 0.22462, 0.37385, 0.74295, 1.6271", \
            "0.18443, 0.24742, 0.39623, 0.76533, 1.6495", \
            "0.25088, 0.31379, 0.46282, 0.83156, 1.7159", \
            "0.35057, 0.41602, 0.56628, 0.93603, 1.8206", \
            "0.5064, 0.58003, 0.73132, 1.1022, 1.9872");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.066404, 0.14448, 0.34834, 0.86276, 2.0978", \
            "0.066497, 0.14457, 0.34844, 0.86281, 2.0978", \
            "0.067706, 0.14493, 0.34844, 0.86303, 2.0979", \
            "0.076359, 0.14969, 0.35012, 0.86303, 2.0979", \
            "0.099285, 0.16287, 0.3541, 0.86572, 2.0988");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.09954, 0.12928, 0.19381, 0.35108, 0.72793", \
            "0.126, 0.15587, 0.22023, 0.3774, 0.75423", \
            "0.19529, 0.22665, 0.29188, 0.44881, 0.82565", \
            "0.28411, 0.32108, 0.38973, 0.54867, 0.92533", \
            "0.40818, 0.45773, 0.53552, 0.69638, 1.074");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.033381, 0.064675, 0.14633, 0.35745, 0.8674", \
            "0.033654, 0.06494, 0.14657, 0.35757, 0.86747", \
            "0.037515, 0.067002, 0.14716, 0.35779, 0.86759", \
            "0.050029, 0.07699, 0.15254, 0.35952, 0.8677", \
            "0.075106, 0.10064, 0.16683, 0.36446, 0.86998");
        }
      }
      timing () {
        related_pin : "R1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "R2";
        sdf_cond : "R2";
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.25051, 0.31642, 0.47019, 0.84216, 1.7271", \
            "0.27672, 0.34268, 0.49649, 0.86835, 1.7532", \
            "0.34575, 0.41174, 0.56534, 0.93693, 1.822", \
            "0.44608, 0.51227, 0.66579, 1.0389, 1.9241", \
            "0.60478, 0.67349, 0.83273, 1.2124, 2.0987");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.065979, 0.14413, 0.34828, 0.86276, 2.0978", \
            "0.066079, 0.14419, 0.34841, 0.86282, 2.0978", \
            "0.065998, 0.14419, 0.34841, 0.86295, 2.0979", \
            "0.066563, 0.14461, 0.34841, 0.86309, 2.098", \
            "0.069273, 0.15109, 0.35908, 0.86977, 2.0982");
        }
      }
      timing () {
        related_pin : "R2";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "R1";
        sdf_cond : "R1";
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.10045, 0.13227, 0.20448, 0.38233, 0.75895", \
            "0.12702, 0.15901, 0.23118, 0.40889, 0.78546", \
            "0.19689, 0.23065, 0.30413, 0.48122, 0.8577", \
            "0.28774, 0.32931, 0.40869, 0.58597, 0.9624", \
            "0.41684, 0.47639, 0.5679, 0.74637, 1.123");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.03457, 0.06916, 0.17258, 0.37945, 0.86833", \
            "0.034796, 0.069384, 0.17256, 0.37941, 0.86835", \
            "0.038843, 0.071506, 0.17315, 0.37895, 0.86847", \
            "0.053323, 0.085224, 0.18022, 0.37904, 0.86839", \
            "0.083698, 0.11771, 0.19747, 0.38268, 0.86942");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "!R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0052923, 0.005365, 0.0053923, 0.0044868, -0.00065463", \
            "0.005161, 0.0052216, 0.0052407, 0.0044074, -0.00061365", \
            "0.0051208, 0.0051681, 0.005202, 0.0045071, -0.00018398", \
            "0.0053661, 0.0053991, 0.0054453, 0.0050936, 0.0011787", \
            "0.006382, 0.0063923, 0.0064247, 0.0064003, 0.004339");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0064694, 0.0065286, 0.0065516, 0.0065592, 0.0065612", \
            "0.006304, 0.0063633, 0.0063472, 0.0063419, 0.0063451", \
            "0.0062202, 0.0062998, 0.0063737, 0.0064734, 0.0064879", \
            "0.0064331, 0.0064942, 0.0065647, 0.0066147, 0.0066382", \
            "0.0074046, 0.0074341, 0.007493, 0.0075556, 0.0075927");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.014315, 0.014507, 0.014694, 0.013619, 0.0080826", \
            "0.014096, 0.014279, 0.014422, 0.013408, 0.0079691", \
            "0.013845, 0.014034, 0.014225, 0.013385, 0.0082679", \
            "0.013925, 0.014107, 0.014335, 0.013955, 0.0096507", \
            "0.014862, 0.015024, 0.015241, 0.015327, 0.013026");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.015354, 0.015652, 0.015893, 0.016001, 0.016052", \
            "0.015135, 0.015441, 0.015623, 0.015719, 0.01577", \
            "0.014886, 0.015243, 0.015512, 0.015636, 0.015694", \
            "0.014971, 0.015349, 0.015634, 0.01578, 0.015855", \
            "0.015915, 0.01629, 0.01657, 0.016714, 0.016792");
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
