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
    cell_leakage_power : 476.61;
    leakage_power () {
      value : 405.47;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 421.76;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 421.76;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 527.42;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 415.36;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 485.76;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 485.76;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 605.04;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 605.04;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 392.7;
      when : "A&B&RESET_B&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0029943;
      rise_capacitance : 0.0030074;
      rise_capacitance_range (0.0025398, 0.0031914);
      fall_capacitance : 0.0029812;
      fall_capacitance_range (0.0025823, 0.0031447);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00058653, -0.00059889, -0.00060358, -0.00060478, -0.00060449");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0010448, 0.0010469, 0.0010512, 0.0010524, 0.0010545");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030544;
      rise_capacitance : 0.0030719;
      rise_capacitance_range (0.0025935, 0.0032576);
      fall_capacitance : 0.0030369;
      fall_capacitance_range (0.0026418, 0.0031981);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00056656, -0.00057754, -0.00058172, -0.0005825, -0.00058195");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.00098291, 0.00098235, 0.00098448, 0.00098502, 0.00098669");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0034091;
      rise_capacitance : 0.0034592;
      rise_capacitance_range (0.0030967, 0.0036086);
      fall_capacitance : 0.0033589;
      fall_capacitance_range (0.0031058, 0.0034848);
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.14014, 0.57959", \
            "0.28516, 0.7041");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.098633, -0.25977", \
            "-0.23779, -0.3916");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.13867, 0.57959", \
            "0.28516, 0.70264");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.097168, -0.26416", \
            "-0.23779, -0.39453");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.20587, 0.68196");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00084013, -0.00081874, -0.00081097, -0.0008054, -0.00080056");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.00083861, 0.00082083, 0.00081101, 0.0008055, 0.00080084");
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
          values ("0.15772, 0.18611, 0.24504, 0.38095, 0.70207", \
            "0.18339, 0.21169, 0.27026, 0.40598, 0.72712", \
            "0.25257, 0.28082, 0.33963, 0.47522, 0.79646", \
            "0.35812, 0.38893, 0.44974, 0.58691, 0.9081", \
            "0.50774, 0.54813, 0.61673, 0.75549, 1.0769");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.051928, 0.080292, 0.15239, 0.33987, 0.79727", \
            "0.052012, 0.080617, 0.1527, 0.33996, 0.79732", \
            "0.052775, 0.081122, 0.15292, 0.34011, 0.79742", \
            "0.064083, 0.08995, 0.15861, 0.34244, 0.79753", \
            "0.096028, 0.11995, 0.17839, 0.35109, 0.80125");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16235, 0.18714, 0.23463, 0.33656, 0.57167", \
            "0.18827, 0.21296, 0.26012, 0.36187, 0.59692", \
            "0.25533, 0.28004, 0.32773, 0.42987, 0.66486", \
            "0.35725, 0.38483, 0.43528, 0.53958, 0.77463", \
            "0.49732, 0.53346, 0.59297, 0.70227, 0.93837");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.047578, 0.067788, 0.11647, 0.24187, 0.5532", \
            "0.047707, 0.068051, 0.11711, 0.24205, 0.55326", \
            "0.048312, 0.068503, 0.11727, 0.24257, 0.55338", \
            "0.060606, 0.079157, 0.12501, 0.2467, 0.554", \
            "0.092398, 0.11016, 0.15011, 0.26119, 0.56055");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.15808, 0.18664, 0.24602, 0.38247, 0.70397", \
            "0.18358, 0.21208, 0.27112, 0.40738, 0.7289", \
            "0.25279, 0.28117, 0.34029, 0.47636, 0.79798", \
            "0.35816, 0.38895, 0.44979, 0.58717, 0.90867", \
            "0.50728, 0.54771, 0.61614, 0.75465, 1.0759");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.051878, 0.08021, 0.15229, 0.33984, 0.79727", \
            "0.051961, 0.080515, 0.15261, 0.33994, 0.7973", \
            "0.052574, 0.080939, 0.15282, 0.34004, 0.79744", \
            "0.064434, 0.090113, 0.15866, 0.34243, 0.79752", \
            "0.098331, 0.12184, 0.17959, 0.3517, 0.80151");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.1627, 0.18754, 0.23513, 0.33715, 0.57232", \
            "0.1886, 0.21334, 0.2606, 0.36244, 0.59755", \
            "0.2557, 0.28043, 0.3282, 0.43044, 0.66549", \
            "0.35789, 0.38546, 0.43592, 0.54024, 0.77533", \
            "0.49856, 0.5347, 0.59417, 0.70342, 0.93948");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.047573, 0.067751, 0.11643, 0.24185, 0.5532", \
            "0.047693, 0.068042, 0.11707, 0.24203, 0.55325", \
            "0.048251, 0.06847, 0.11724, 0.24253, 0.55336", \
            "0.060763, 0.079271, 0.12499, 0.2467, 0.55398", \
            "0.093245, 0.11089, 0.15059, 0.26144, 0.56069");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.24678, 0.27548, 0.32761, 0.43685, 0.67542", \
            "0.27202, 0.30057, 0.35238, 0.46167, 0.70012", \
            "0.35132, 0.37986, 0.43252, 0.5418, 0.78012", \
            "0.51881, 0.54729, 0.59985, 0.7095, 0.94783", \
            "0.85008, 0.88634, 0.94625, 1.062, 1.3011");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.068026, 0.090374, 0.13698, 0.25578, 0.56434", \
            "0.068044, 0.09052, 0.13752, 0.25601, 0.56435", \
            "0.067763, 0.090423, 0.13742, 0.25673, 0.56437", \
            "0.071348, 0.09264, 0.13822, 0.25647, 0.5642", \
            "0.10701, 0.12806, 0.16704, 0.27299, 0.56686");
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
          values ("0.1747, 0.20322, 0.26248, 0.39859, 0.71963", \
            "0.19976, 0.22838, 0.28767, 0.4237, 0.74475", \
            "0.2524, 0.28089, 0.34027, 0.47709, 0.79831", \
            "0.32718, 0.35746, 0.41832, 0.55598, 0.87745", \
            "0.43102, 0.46704, 0.53324, 0.6727, 0.99435");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.051803, 0.080155, 0.15224, 0.33978, 0.7972", \
            "0.051946, 0.080429, 0.15264, 0.33988, 0.79726", \
            "0.052512, 0.080865, 0.15274, 0.33996, 0.79739", \
            "0.058255, 0.086079, 0.15628, 0.34168, 0.79757", \
            "0.077117, 0.10421, 0.16991, 0.34788, 0.79968");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0046475, 0.0047532, 0.0048853, 0.004972, 0.0050017", \
            "0.0046034, 0.0047013, 0.0048194, 0.0049131, 0.004952", \
            "0.0044959, 0.0045688, 0.0046771, 0.004786, 0.0048665", \
            "0.004434, 0.0044809, 0.0045593, 0.0046684, 0.0047701", \
            "0.0045901, 0.0045809, 0.0046155, 0.0047024, 0.0047953");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0078369, 0.0079568, 0.0080813, 0.0081514, 0.0081795", \
            "0.0077935, 0.0079054, 0.0080144, 0.0080863, 0.0081162", \
            "0.007681, 0.0077683, 0.0078859, 0.0079504, 0.0080037", \
            "0.0076321, 0.0076833, 0.0077806, 0.0079054, 0.0079931", \
            "0.0078307, 0.0078087, 0.0078459, 0.0079382, 0.0080356");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0046952, 0.0048235, 0.0050116, 0.0051636, 0.0052361", \
            "0.004654, 0.0047759, 0.004948, 0.0051058, 0.0051874", \
            "0.0045687, 0.0046591, 0.0048049, 0.0049694, 0.0050933", \
            "0.004533, 0.0045888, 0.0046879, 0.0048364, 0.0049818", \
            "0.004715, 0.0047094, 0.0047531, 0.0048611, 0.0049886");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0077558, 0.0078835, 0.0080246, 0.0081105, 0.0081474", \
            "0.0077117, 0.0078314, 0.0079565, 0.0080436, 0.0080824", \
            "0.0076023, 0.0076948, 0.0078241, 0.0079036, 0.007967", \
            "0.0075582, 0.0076121, 0.0077162, 0.0078531, 0.007952", \
            "0.007762, 0.0077409, 0.0077814, 0.007881, 0.0079888");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.009981, 0.010108, 0.010298, 0.010452, 0.010561", \
            "0.0098477, 0.0099667, 0.010144, 0.0103, 0.010404", \
            "0.0097651, 0.0098679, 0.010037, 0.010185, 0.010303", \
            "0.009789, 0.0098489, 0.0099871, 0.010173, 0.010339", \
            "0.010261, 0.010234, 0.010291, 0.010444, 0.010632");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A&B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0050136, 0.0051343, 0.0053079, 0.0054193, 0.0054378", \
            "0.0049809, 0.0050989, 0.0052658, 0.0053961, 0.0054227", \
            "0.0049003, 0.0049965, 0.0051499, 0.0053091, 0.0053847", \
            "0.0048432, 0.0049223, 0.0050505, 0.0051987, 0.0053196", \
            "0.0049551, 0.004993, 0.0050795, 0.005218, 0.0053555");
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
