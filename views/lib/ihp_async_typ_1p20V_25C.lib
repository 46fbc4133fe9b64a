/* ihp_async cells at typ_1p20V_25C, written by char/liberty.tcl from the runs of char/char.tcl */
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
  cell (C2) {
    area : 29.0304;
    cell_leakage_power : 144.25;
    leakage_power () {
      value : 118.21;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 103.35;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 106.09;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 98.752;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 136.15;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 131.57;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 155.71;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 215.86;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 191.54;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 185.27;
      when : "A&B&RESET_B&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0028133;
      rise_capacitance : 0.0028106;
      rise_capacitance_range (0.0019952, 0.0031418);
      fall_capacitance : 0.0028161;
      fall_capacitance_range (0.0020982, 0.0031241);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00090878, -0.00090609, -0.00090479, -0.00090387, -0.00090238");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0011592, 0.001158, 0.001161, 0.0011616, 0.0011626");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002777;
      rise_capacitance : 0.0027892;
      rise_capacitance_range (0.0025173, 0.0028949);
      fall_capacitance : 0.0027649;
      fall_capacitance_range (0.0025153, 0.0028697);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0013228, -0.0013502, -0.0013636, -0.0013712, -0.001378");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0013522, 0.0013648, 0.0013786, 0.0013851, 0.0013907");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0044904;
      rise_capacitance : 0.0045163;
      rise_capacitance_range (0.0039665, 0.0047381);
      fall_capacitance : 0.0044645;
      fall_capacitance_range (0.0039763, 0.0047247);
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.1416, 0.58691", \
            "0.36279, 0.79199");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.10596, -0.43555", \
            "-0.32275, -0.66406");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.14453, 0.5752", \
            "0.36572, 0.77002");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.10596, -0.39746", \
            "-0.32275, -0.62598");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.052706, 0.20782");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0021623, -0.0021488, -0.0021497, -0.0021471, -0.0021449");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0021551, 0.0021527, 0.0021493, 0.0021471, 0.002145");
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
          values ("0.14708, 0.1744, 0.22813, 0.34399, 0.60896", \
            "0.17197, 0.1989, 0.25208, 0.36831, 0.63357", \
            "0.26266, 0.28935, 0.3427, 0.45916, 0.72498", \
            "0.45176, 0.48199, 0.53905, 0.65801, 0.9264", \
            "0.88808, 0.92722, 0.99812, 1.1349, 1.4205");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.042705, 0.062459, 0.11146, 0.23835, 0.54915", \
            "0.042846, 0.062997, 0.11253, 0.23894, 0.54935", \
            "0.043024, 0.063092, 0.1125, 0.24026, 0.54976", \
            "0.047681, 0.06682, 0.11465, 0.24057, 0.55004", \
            "0.055421, 0.0748, 0.12157, 0.24543, 0.5512");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16318, 0.19254, 0.24896, 0.36747, 0.63415", \
            "0.18923, 0.2181, 0.27379, 0.39279, 0.65981", \
            "0.28486, 0.31334, 0.36919, 0.48802, 0.75598", \
            "0.49213, 0.52262, 0.58041, 0.70058, 0.96997", \
            "0.97761, 1.0167, 1.0878, 1.2242, 1.5065");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.043656, 0.062201, 0.10582, 0.21562, 0.48372", \
            "0.043801, 0.062499, 0.10688, 0.21625, 0.484", \
            "0.043878, 0.062584, 0.10683, 0.21745, 0.48463", \
            "0.046858, 0.064728, 0.10754, 0.21764, 0.4847", \
            "0.054494, 0.073009, 0.11539, 0.22256, 0.48505");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.14975, 0.17699, 0.23057, 0.34644, 0.61149", \
            "0.17395, 0.20093, 0.25422, 0.37036, 0.63562", \
            "0.25404, 0.28093, 0.33449, 0.45122, 0.71693", \
            "0.41956, 0.44984, 0.50733, 0.62685, 0.89554", \
            "0.80378, 0.84154, 0.91075, 1.0459, 1.331");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.042684, 0.062478, 0.11146, 0.23835, 0.54915", \
            "0.042848, 0.062985, 0.11266, 0.23889, 0.54937", \
            "0.043123, 0.06321, 0.11276, 0.24046, 0.55003", \
            "0.047815, 0.067306, 0.11497, 0.24078, 0.54991", \
            "0.054894, 0.074763, 0.12246, 0.24694, 0.55239");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16361, 0.19285, 0.24918, 0.36776, 0.63454", \
            "0.18758, 0.21653, 0.27254, 0.39151, 0.65856", \
            "0.2658, 0.29446, 0.35072, 0.47002, 0.73772", \
            "0.43109, 0.46299, 0.52284, 0.64493, 0.91521", \
            "0.81083, 0.85041, 0.92317, 1.0633, 1.3522");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.043647, 0.062203, 0.10582, 0.21561, 0.48372", \
            "0.0438, 0.062582, 0.10688, 0.21626, 0.48401", \
            "0.043948, 0.062645, 0.10683, 0.21763, 0.48466", \
            "0.04829, 0.066616, 0.10911, 0.21829, 0.48474", \
            "0.055183, 0.074479, 0.11795, 0.22615, 0.4877");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.077317, 0.092075, 0.12386, 0.19988, 0.38104", \
            "0.10244, 0.11727, 0.14936, 0.22529, 0.40638", \
            "0.16048, 0.17641, 0.20957, 0.28649, 0.46759", \
            "0.23042, 0.24895, 0.28412, 0.36208, 0.54355", \
            "0.33299, 0.35698, 0.39751, 0.47777, 0.65937");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.025738, 0.040608, 0.079195, 0.18045, 0.426", \
            "0.026426, 0.041413, 0.079916, 0.18054, 0.42612", \
            "0.033436, 0.046654, 0.083007, 0.18203, 0.4265", \
            "0.047502, 0.059027, 0.091344, 0.18614, 0.42745", \
            "0.071559, 0.083815, 0.11181, 0.19704, 0.42978");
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
          values ("0.15701, 0.18426, 0.23745, 0.35211, 0.61614", \
            "0.17913, 0.2061, 0.25913, 0.37441, 0.63871", \
            "0.2461, 0.27317, 0.32691, 0.44368, 0.70889", \
            "0.38267, 0.41345, 0.47194, 0.59269, 0.86193", \
            "0.70203, 0.73976, 0.80934, 0.9457, 1.2334");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.042701, 0.062462, 0.11147, 0.23835, 0.54914", \
            "0.042846, 0.063008, 0.11259, 0.23878, 0.54939", \
            "0.043436, 0.063362, 0.11278, 0.24011, 0.55004", \
            "0.048348, 0.068201, 0.11598, 0.24158, 0.54995", \
            "0.055121, 0.075608, 0.12395, 0.24866, 0.55408");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.012695, 0.014049, 0.016535, 0.021255, 0.031261", \
            "0.012952, 0.01426, 0.016685, 0.021451, 0.031506", \
            "0.016108, 0.017358, 0.019749, 0.02458, 0.034728", \
            "0.023756, 0.025155, 0.027772, 0.032699, 0.043102", \
            "0.041569, 0.043431, 0.046783, 0.052806, 0.064425");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.017145, 0.018677, 0.021446, 0.026701, 0.037854", \
            "0.01757, 0.019052, 0.02176, 0.027054, 0.038243", \
            "0.02125, 0.022657, 0.025326, 0.030603, 0.041902", \
            "0.030363, 0.031879, 0.034667, 0.040067, 0.051527", \
            "0.051661, 0.053616, 0.057141, 0.063546, 0.076022");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.012167, 0.013511, 0.015972, 0.020688, 0.030705", \
            "0.012363, 0.013679, 0.016109, 0.020844, 0.030896", \
            "0.014869, 0.016141, 0.018557, 0.023376, 0.033502", \
            "0.021166, 0.022606, 0.025188, 0.030181, 0.040635", \
            "0.036086, 0.037864, 0.041097, 0.04705, 0.058576");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.01775, 0.019268, 0.022021, 0.027282, 0.038448", \
            "0.018082, 0.019573, 0.022298, 0.027574, 0.038765", \
            "0.020895, 0.022324, 0.025033, 0.030348, 0.041625", \
            "0.028038, 0.029621, 0.032544, 0.038126, 0.049677", \
            "0.044645, 0.046608, 0.050196, 0.05681, 0.069687");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.013668, 0.013835, 0.013919, 0.013943, 0.013974", \
            "0.013342, 0.013467, 0.013443, 0.013451, 0.013479", \
            "0.013336, 0.013466, 0.013667, 0.013949, 0.014051", \
            "0.014232, 0.014311, 0.014474, 0.014696, 0.014845", \
            "0.017404, 0.017409, 0.017501, 0.017691, 0.017887");
        }
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.011782, 0.013128, 0.015531, 0.02004, 0.029853", \
            "0.011823, 0.013117, 0.015472, 0.02008, 0.029938", \
            "0.013633, 0.014917, 0.01733, 0.022144, 0.032151", \
            "0.018771, 0.020218, 0.022849, 0.027901, 0.038402", \
            "0.031597, 0.033356, 0.036585, 0.042572, 0.05423");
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
    cell_leakage_power : 114.37;
    leakage_power () {
      value : 91.853;
      when : "!A&!P&!Q";
    }
    leakage_power () {
      value : 127.55;
      when : "!A&P&!Q";
    }
    leakage_power () {
      value : 87.279;
      when : "A&!P&!Q";
    }
    leakage_power () {
      value : 121.53;
      when : "A&!P&Q";
    }
    leakage_power () {
      value : 143.61;
      when : "A&P&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029528;
      rise_capacitance : 0.0029105;
      rise_capacitance_range (0.0019903, 0.0030967);
      fall_capacitance : 0.0029952;
      fall_capacitance_range (0.0020951, 0.0031007);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0015139, -0.0015093, -0.0015065, -0.0015049, -0.0015019");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0019967, 0.0020001, 0.0020055, 0.0020066, 0.0020086");
        }
      }
    }
    pin (P) {
      direction : input;
      capacitance : 0.0015235;
      rise_capacitance : 0.0016372;
      rise_capacitance_range (0.0014278, 0.0017267);
      fall_capacitance : 0.0014098;
      fall_capacitance_range (0.0013751, 0.0014341);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-1.9881e-05, -1.8918e-05, -1.88e-05, -1.8744e-05, -1.8716e-05");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("4.0302e-05, 3.3045e-05, 3.0934e-05, 2.9849e-05, 2.8993e-05");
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
          values ("0.087101, 0.10676, 0.14891, 0.24873, 0.4857", \
            "0.11549, 0.13496, 0.17751, 0.27767, 0.5148", \
            "0.20144, 0.2219, 0.26485, 0.36498, 0.60277", \
            "0.3525, 0.37744, 0.42588, 0.53164, 0.7731", \
            "0.69383, 0.72735, 0.78797, 0.90873, 1.1684");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.030405, 0.049317, 0.098642, 0.22544, 0.53168", \
            "0.030734, 0.049876, 0.099426, 0.22591, 0.53185", \
            "0.033365, 0.051526, 0.10004, 0.22713, 0.53224", \
            "0.039595, 0.056873, 0.10389, 0.22886, 0.53231", \
            "0.047662, 0.064851, 0.11018, 0.23372, 0.53632");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.090066, 0.11089, 0.15458, 0.2578, 0.50284", \
            "0.12272, 0.14325, 0.18732, 0.2913, 0.53666", \
            "0.22712, 0.24804, 0.29287, 0.39675, 0.64293", \
            "0.428, 0.45369, 0.50407, 0.61282, 0.86255", \
            "0.90153, 0.93611, 1.0011, 1.131, 1.4035");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.02805, 0.04486, 0.08749, 0.19602, 0.45813", \
            "0.028329, 0.045304, 0.088525, 0.1966, 0.4584", \
            "0.028737, 0.045661, 0.088517, 0.19782, 0.45911", \
            "0.032803, 0.048982, 0.090507, 0.19775, 0.4591", \
            "0.037255, 0.05388, 0.095386, 0.20344, 0.46009");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.089142, 0.10873, 0.15084, 0.25071, 0.48773", \
            "0.11464, 0.13429, 0.17712, 0.27723, 0.51431", \
            "0.18689, 0.20748, 0.25055, 0.35122, 0.58899", \
            "0.31618, 0.3405, 0.38828, 0.49379, 0.73506", \
            "0.60874, 0.64, 0.69768, 0.81521, 1.0724");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.03045, 0.049306, 0.09865, 0.22544, 0.53168", \
            "0.030754, 0.04984, 0.099457, 0.22591, 0.53184", \
            "0.03332, 0.051492, 0.10001, 0.22701, 0.53243", \
            "0.038886, 0.056708, 0.10412, 0.22882, 0.53244", \
            "0.046309, 0.064356, 0.11019, 0.2344, 0.53729");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0089205, 0.0099244, 0.011697, 0.015392, 0.023859", \
            "0.0095866, 0.010542, 0.012435, 0.016243, 0.024769", \
            "0.012973, 0.013974, 0.015807, 0.019459, 0.028122", \
            "0.019396, 0.02062, 0.022844, 0.027028, 0.036158", \
            "0.034112, 0.035745, 0.03863, 0.043853, 0.054087");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.016239, 0.018023, 0.021243, 0.028416, 0.045237", \
            "0.017789, 0.019506, 0.022782, 0.030096, 0.046984", \
            "0.025114, 0.026891, 0.030348, 0.037716, 0.05484", \
            "0.039311, 0.041616, 0.045778, 0.053982, 0.071739", \
            "0.072201, 0.075388, 0.081103, 0.091644, 0.11236");
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.01009, 0.011082, 0.012845, 0.01655, 0.025029", \
            "0.010484, 0.011472, 0.013395, 0.01716, 0.025674", \
            "0.012864, 0.013837, 0.015701, 0.019433, 0.028089", \
            "0.017929, 0.019106, 0.021279, 0.025444, 0.034556", \
            "0.02978, 0.03128, 0.033968, 0.038948, 0.049011");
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
}
