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
    area : 29.0304;
    cell_leakage_power : 641.93;
    leakage_power () {
      value : 424.71;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 432.23;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 433.01;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 502.44;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 463.64;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 535.52;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 550.78;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 1051.3;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 1181.4;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 844.32;
      when : "A&B&RESET_B&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.002717;
      rise_capacitance : 0.0027146;
      rise_capacitance_range (0.0019446, 0.003028);
      fall_capacitance : 0.0027194;
      fall_capacitance_range (0.002041, 0.0030112);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00070598, -0.00070432, -0.00070327, -0.00070228, -0.00070048");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.00091082, 0.0009092, 0.00091169, 0.00091228, 0.00091344");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026707;
      rise_capacitance : 0.0026854;
      rise_capacitance_range (0.0024213, 0.0027836);
      fall_capacitance : 0.002656;
      fall_capacitance_range (0.0024165, 0.0027561);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0010097, -0.0010357, -0.0010482, -0.0010552, -0.0010615");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0010508, 0.0010542, 0.0010642, 0.0010695, 0.0010743");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00436;
      rise_capacitance : 0.004379;
      rise_capacitance_range (0.0038434, 0.0045888);
      fall_capacitance : 0.004341;
      fall_capacitance_range (0.0038542, 0.0045784);
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.23242, 0.66895", \
            "0.47998, 0.90186");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.1748, -0.52344", \
            "-0.4165, -0.7666");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.23975, 0.65576", \
            "0.48438, 0.88281");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.17627, -0.49121", \
            "-0.41943, -0.73438");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.075145, 0.32099");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0016954, -0.0016843, -0.0016849, -0.0016826, -0.0016805");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.001695, 0.0016894, 0.0016858, 0.0016835, 0.0016814");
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
          values ("0.24944, 0.29396, 0.37978, 0.56244, 0.97848", \
            "0.27242, 0.31655, 0.40175, 0.58465, 1.0009", \
            "0.35753, 0.40106, 0.48616, 0.66939, 1.0866", \
            "0.55929, 0.60335, 0.68923, 0.87357, 1.2919", \
            "1.0515, 1.1062, 1.2059, 1.4031, 1.8307");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.067613, 0.097909, 0.17302, 0.36789, 0.84602", \
            "0.067764, 0.098272, 0.17372, 0.36823, 0.84615", \
            "0.067713, 0.098294, 0.17375, 0.3692, 0.84654", \
            "0.068537, 0.098806, 0.17392, 0.36927, 0.84657", \
            "0.079131, 0.10789, 0.17982, 0.37095, 0.84649");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.24774, 0.29229, 0.37848, 0.56288, 0.98308", \
            "0.2719, 0.31608, 0.40177, 0.58638, 1.0067", \
            "0.36083, 0.40438, 0.4902, 0.675, 1.0962", \
            "0.56714, 0.61095, 0.69713, 0.88293, 1.305", \
            "1.0689, 1.122, 1.2197, 1.4151, 1.8433");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.067533, 0.096898, 0.16771, 0.34788, 0.78831", \
            "0.067566, 0.097173, 0.16836, 0.34817, 0.78845", \
            "0.06766, 0.097232, 0.16831, 0.34879, 0.78884", \
            "0.068382, 0.097752, 0.16852, 0.34923, 0.78886", \
            "0.079522, 0.10773, 0.1755, 0.35085, 0.78881");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.25364, 0.29799, 0.38356, 0.56626, 0.98245", \
            "0.27864, 0.32274, 0.40767, 0.59042, 1.0067", \
            "0.35659, 0.40026, 0.48556, 0.66901, 1.086", \
            "0.53953, 0.58396, 0.67022, 0.85483, 1.2731", \
            "0.98453, 1.0384, 1.1372, 1.3343, 1.7622");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.067632, 0.097918, 0.17302, 0.36789, 0.846", \
            "0.06775, 0.098265, 0.17381, 0.36827, 0.84613", \
            "0.067772, 0.098292, 0.17371, 0.36922, 0.84655", \
            "0.0691, 0.09901, 0.17416, 0.3694, 0.8466", \
            "0.078871, 0.10833, 0.1809, 0.37188, 0.84652");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.24805, 0.2924, 0.37847, 0.56299, 0.98331", \
            "0.27402, 0.31819, 0.40378, 0.58836, 1.0088", \
            "0.34925, 0.39307, 0.47913, 0.6644, 1.0854", \
            "0.52228, 0.56691, 0.65396, 0.84024, 1.2623", \
            "0.93214, 0.98612, 1.086, 1.2856, 1.7169");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.067535, 0.096905, 0.16772, 0.34787, 0.7883", \
            "0.067628, 0.097156, 0.16839, 0.34821, 0.78845", \
            "0.067611, 0.097233, 0.16828, 0.34922, 0.78886", \
            "0.069704, 0.0984, 0.16889, 0.34896, 0.78884", \
            "0.080667, 0.1098, 0.17837, 0.35388, 0.78896");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.11948, 0.14361, 0.19649, 0.32413, 0.62885", \
            "0.14546, 0.16955, 0.22233, 0.34989, 0.65453", \
            "0.21794, 0.24245, 0.29611, 0.42378, 0.72861", \
            "0.32081, 0.34808, 0.40363, 0.53311, 0.83801", \
            "0.47496, 0.5092, 0.57019, 0.70086, 1.0062");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.04149, 0.066366, 0.13121, 0.30092, 0.7109", \
            "0.041839, 0.066737, 0.13155, 0.30092, 0.71097", \
            "0.046048, 0.06917, 0.1323, 0.30142, 0.71117", \
            "0.062186, 0.081944, 0.13956, 0.30295, 0.71148", \
            "0.096607, 0.1139, 0.16192, 0.31226, 0.71401");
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
          values ("0.26558, 0.30996, 0.39471, 0.57515, 0.98969", \
            "0.28937, 0.33345, 0.4176, 0.59846, 1.0131", \
            "0.35775, 0.40124, 0.48629, 0.66938, 1.0851", \
            "0.51459, 0.55991, 0.647, 0.83196, 1.2499", \
            "0.89618, 0.95091, 1.0516, 1.2519, 1.6825");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0676, 0.097899, 0.17302, 0.3679, 0.84599", \
            "0.067686, 0.098244, 0.1737, 0.36823, 0.84614", \
            "0.067722, 0.098312, 0.17378, 0.36921, 0.84656", \
            "0.070634, 0.09997, 0.17445, 0.36941, 0.84658", \
            "0.079935, 0.11002, 0.18299, 0.37388, 0.84668");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.010813, 0.011918, 0.013868, 0.017458, 0.02496", \
            "0.010797, 0.011882, 0.013802, 0.01741, 0.024926", \
            "0.011911, 0.012947, 0.014833, 0.018475, 0.026064", \
            "0.015754, 0.016792, 0.018686, 0.022355, 0.030017", \
            "0.025476, 0.026805, 0.029123, 0.033271, 0.041372");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.013204, 0.014298, 0.016233, 0.019906, 0.027774", \
            "0.013244, 0.014321, 0.016236, 0.019919, 0.027792", \
            "0.014545, 0.015569, 0.017464, 0.021163, 0.029096", \
            "0.018613, 0.019623, 0.021506, 0.025245, 0.033248", \
            "0.028768, 0.030019, 0.032244, 0.036359, 0.044654");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.01042, 0.011513, 0.013444, 0.017033, 0.024544", \
            "0.010415, 0.011496, 0.013385, 0.016984, 0.024505", \
            "0.011242, 0.012288, 0.014186, 0.017837, 0.02541", \
            "0.014393, 0.015451, 0.017369, 0.021049, 0.028705", \
            "0.022528, 0.023821, 0.026114, 0.030235, 0.038357");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.013643, 0.014725, 0.016649, 0.020327, 0.028203", \
            "0.013719, 0.014791, 0.016699, 0.020378, 0.028257", \
            "0.014612, 0.015651, 0.017561, 0.021275, 0.029191", \
            "0.017809, 0.018859, 0.020789, 0.024565, 0.032565", \
            "0.025825, 0.02709, 0.029365, 0.033588, 0.042019");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.010976, 0.011103, 0.011163, 0.011185, 0.011222", \
            "0.010747, 0.010859, 0.010879, 0.010892, 0.01092", \
            "0.010521, 0.01064, 0.010796, 0.010952, 0.011017", \
            "0.010668, 0.010758, 0.010902, 0.011064, 0.011173", \
            "0.011698, 0.01174, 0.011844, 0.012007, 0.012159");
        }
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.010116, 0.011213, 0.013087, 0.016492, 0.023839", \
            "0.010024, 0.011097, 0.012932, 0.01637, 0.023724", \
            "0.010573, 0.011602, 0.013469, 0.01704, 0.024487", \
            "0.013069, 0.014152, 0.016103, 0.019784, 0.02739", \
            "0.020079, 0.021384, 0.023715, 0.027907, 0.036129");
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
    cell_leakage_power : 554.26;
    leakage_power () {
      value : 454.2;
      when : "!A&!P&!Q";
    }
    leakage_power () {
      value : 545.99;
      when : "!A&P&!Q";
    }
    leakage_power () {
      value : 526.07;
      when : "A&!P&!Q";
    }
    leakage_power () {
      value : 620.67;
      when : "A&!P&Q";
    }
    leakage_power () {
      value : 624.4;
      when : "A&P&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0028506;
      rise_capacitance : 0.0028115;
      rise_capacitance_range (0.0019398, 0.0029902);
      fall_capacitance : 0.0028897;
      fall_capacitance_range (0.0020404, 0.0029895);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0011598, -0.0011569, -0.0011546, -0.0011526, -0.0011487");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0015542, 0.0015569, 0.0015613, 0.0015625, 0.0015652");
        }
      }
    }
    pin (P) {
      direction : input;
      capacitance : 0.0014685;
      rise_capacitance : 0.0015768;
      rise_capacitance_range (0.0013776, 0.0016587);
      fall_capacitance : 0.0013602;
      fall_capacitance_range (0.0013256, 0.0013831);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-1.5802e-05, -1.4855e-05, -1.4762e-05, -1.4712e-05, -1.4664e-05");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("3.8484e-05, 2.9312e-05, 2.6539e-05, 2.524e-05, 2.4323e-05");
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
          values ("0.1421, 0.17293, 0.23863, 0.39453, 0.76508", \
            "0.16866, 0.19909, 0.26474, 0.42103, 0.79182", \
            "0.25896, 0.28951, 0.35579, 0.51235, 0.88346", \
            "0.43673, 0.47135, 0.54128, 0.70036, 1.0732", \
            "0.83165, 0.87718, 0.96112, 1.1359, 1.5224");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.047436, 0.076563, 0.15257, 0.34793, 0.81991", \
            "0.047607, 0.076921, 0.15319, 0.34823, 0.82004", \
            "0.048024, 0.077179, 0.15322, 0.34899, 0.82042", \
            "0.054607, 0.0818, 0.15522, 0.34897, 0.82041", \
            "0.066293, 0.092008, 0.16261, 0.3542, 0.82166");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.13523, 0.16694, 0.23519, 0.39946, 0.79136", \
            "0.166, 0.19752, 0.26598, 0.43087, 0.82302", \
            "0.26906, 0.30073, 0.37057, 0.53605, 0.92874", \
            "0.48109, 0.51576, 0.58805, 0.75561, 1.15", \
            "0.9739, 1.0195, 1.1075, 1.2926, 1.7005");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.043562, 0.071165, 0.14157, 0.32069, 0.75271", \
            "0.043715, 0.071494, 0.14225, 0.32097, 0.75283", \
            "0.043844, 0.071599, 0.14226, 0.32197, 0.75326", \
            "0.047096, 0.073358, 0.14257, 0.32207, 0.75315", \
            "0.054454, 0.080612, 0.14868, 0.32463, 0.75313");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.14494, 0.1756, 0.24129, 0.39733, 0.76798", \
            "0.17189, 0.20247, 0.26812, 0.42437, 0.79515", \
            "0.25094, 0.28161, 0.34794, 0.50461, 0.87556", \
            "0.40741, 0.44168, 0.51138, 0.67052, 1.0433", \
            "0.75984, 0.80296, 0.88408, 1.0562, 1.4417");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.047445, 0.07656, 0.15258, 0.34793, 0.81991", \
            "0.047639, 0.076944, 0.15318, 0.34825, 0.82003", \
            "0.048009, 0.07717, 0.15322, 0.34874, 0.82036", \
            "0.054258, 0.081769, 0.15525, 0.34894, 0.82037", \
            "0.06455, 0.091552, 0.16317, 0.3545, 0.82219");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.007499, 0.0082612, 0.0095626, 0.012275, 0.018508", \
            "0.007627, 0.0083462, 0.0096551, 0.012419, 0.018682", \
            "0.0092048, 0.0099112, 0.011255, 0.01407, 0.020386", \
            "0.012771, 0.013609, 0.015116, 0.018057, 0.024527", \
            "0.020867, 0.022005, 0.02396, 0.027482, 0.034545");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.012615, 0.01382, 0.01601, 0.021059, 0.03303", \
            "0.013009, 0.01419, 0.01641, 0.021522, 0.033516", \
            "0.016091, 0.017277, 0.019638, 0.024804, 0.036881", \
            "0.023017, 0.024422, 0.02703, 0.032468, 0.044738", \
            "0.038783, 0.040729, 0.044196, 0.050734, 0.064046");
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0084002, 0.0091442, 0.010441, 0.013167, 0.019412", \
            "0.0084759, 0.0092034, 0.010502, 0.013262, 0.019524", \
            "0.0094946, 0.010216, 0.01156, 0.014344, 0.020642", \
            "0.012233, 0.013063, 0.014546, 0.017499, 0.02396", \
            "0.018795, 0.01985, 0.021691, 0.025114, 0.032102");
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
