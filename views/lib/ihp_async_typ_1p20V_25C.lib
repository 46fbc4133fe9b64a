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
    area : 32.6592;
    cell_leakage_power : 132.19;
    leakage_power () {
      value : 116.61;
      when : "!A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 110.31;
      when : "A&!B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 110.31;
      when : "!A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 115.51;
      when : "A&B&!RESET_B&!Q";
    }
    leakage_power () {
      value : 144.37;
      when : "!A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 151.85;
      when : "A&!B&RESET_B&!Q";
    }
    leakage_power () {
      value : 151.85;
      when : "!A&B&RESET_B&!Q";
    }
    leakage_power () {
      value : 147.76;
      when : "A&!B&RESET_B&Q";
    }
    leakage_power () {
      value : 147.76;
      when : "!A&B&RESET_B&Q";
    }
    leakage_power () {
      value : 125.6;
      when : "A&B&RESET_B&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0030801;
      rise_capacitance : 0.003095;
      rise_capacitance_range (0.0025951, 0.0032938);
      fall_capacitance : 0.0030652;
      fall_capacitance_range (0.0026468, 0.0032368);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00074401, -0.00075824, -0.00076274, -0.00076474, -0.00076552");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0013278, 0.0013299, 0.0013352, 0.0013368, 0.0013387");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031397;
      rise_capacitance : 0.0031589;
      rise_capacitance_range (0.0026477, 0.0033592);
      fall_capacitance : 0.0031205;
      fall_capacitance_range (0.0027061, 0.0032894);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00070578, -0.00071959, -0.00072346, -0.00072508, -0.00072569");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0012522, 0.0012515, 0.0012551, 0.0012562, 0.0012578");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0035114;
      rise_capacitance : 0.0035607;
      rise_capacitance_range (0.003181, 0.0037133);
      fall_capacitance : 0.0034622;
      fall_capacitance_range (0.0031905, 0.0035945);
      timing () {
        related_pin : "A";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.15039, 0.54443", \
            "0.26904, 0.61768");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.069336, -0.19238", \
            "-0.16602, -0.28467");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : recovery_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("0.15625, 0.54443", \
            "0.2749, 0.61768");
        }
      }
      timing () {
        related_pin : "B";
        timing_type : removal_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.6");
          index_2 ("0.02, 0.6");
          values ("-0.069336, -0.19678", \
            "-0.16602, -0.28613");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_2) {
          index_1 ("0.02, 0.6");
          values ("0.14539, 0.54147");
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0010602, -0.0010341, -0.0010256, -0.0010194, -0.001014");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0010564, 0.001036, 0.0010252, 0.0010191, 0.0010139");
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
          values ("0.1014, 0.12276, 0.16486, 0.25303, 0.45823", \
            "0.12573, 0.14705, 0.18891, 0.27703, 0.48216", \
            "0.18392, 0.20634, 0.24905, 0.33753, 0.54236", \
            "0.25387, 0.28135, 0.32839, 0.41914, 0.62444", \
            "0.32798, 0.36705, 0.42559, 0.51881, 0.72364");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.030907, 0.051682, 0.098209, 0.21517, 0.50951", \
            "0.031042, 0.052211, 0.099047, 0.21556, 0.50959", \
            "0.034691, 0.054872, 0.10029, 0.21697, 0.50979", \
            "0.046886, 0.067122, 0.10917, 0.22119, 0.51072", \
            "0.072578, 0.097585, 0.13074, 0.22838, 0.51284");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.11056, 0.13103, 0.16622, 0.23031, 0.37124", \
            "0.13452, 0.15488, 0.18967, 0.2539, 0.39468", \
            "0.19199, 0.21341, 0.24914, 0.31391, 0.45441", \
            "0.26246, 0.28914, 0.33001, 0.3982, 0.54011", \
            "0.34055, 0.37785, 0.42831, 0.50134, 0.6447");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.030727, 0.046817, 0.075514, 0.14543, 0.32936", \
            "0.030916, 0.047065, 0.076767, 0.14619, 0.32947", \
            "0.034371, 0.049834, 0.077759, 0.14795, 0.32984", \
            "0.047444, 0.063754, 0.088988, 0.15559, 0.33224", \
            "0.075428, 0.093242, 0.11101, 0.16695, 0.33719");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.10134, 0.12278, 0.16514, 0.25366, 0.45911", \
            "0.12562, 0.14704, 0.18914, 0.27757, 0.48297", \
            "0.18394, 0.20636, 0.24909, 0.33776, 0.54285", \
            "0.25367, 0.28114, 0.32787, 0.4185, 0.62394", \
            "0.32745, 0.36648, 0.42421, 0.51668, 0.72141");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.030898, 0.051636, 0.098091, 0.21509, 0.50951", \
            "0.031023, 0.052144, 0.098901, 0.21549, 0.50959", \
            "0.034691, 0.054768, 0.1001, 0.21686, 0.50979", \
            "0.047417, 0.067406, 0.10903, 0.22103, 0.51072", \
            "0.074237, 0.09879, 0.13052, 0.22809, 0.5129");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.11013, 0.13061, 0.1658, 0.2299, 0.37084", \
            "0.13402, 0.15438, 0.18918, 0.25342, 0.3942", \
            "0.19123, 0.21265, 0.24837, 0.31315, 0.45365", \
            "0.26122, 0.28786, 0.32859, 0.39672, 0.5386", \
            "0.33863, 0.37574, 0.42583, 0.4987, 0.64198");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.030732, 0.046813, 0.075498, 0.14542, 0.32935", \
            "0.03095, 0.047114, 0.076753, 0.14617, 0.32947", \
            "0.034423, 0.04988, 0.077819, 0.14804, 0.32984", \
            "0.047457, 0.063627, 0.088814, 0.15553, 0.33225", \
            "0.075359, 0.092798, 0.11034, 0.16677, 0.33722");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16486, 0.18976, 0.2303, 0.29843, 0.44185", \
            "0.19004, 0.21477, 0.25475, 0.32305, 0.46631", \
            "0.26721, 0.29189, 0.33221, 0.40108, 0.54411", \
            "0.4133, 0.44139, 0.48455, 0.55403, 0.69743", \
            "0.66831, 0.70697, 0.76363, 0.84235, 0.98829");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.044118, 0.060629, 0.086862, 0.15416, 0.33582", \
            "0.044158, 0.060783, 0.087773, 0.1549, 0.33587", \
            "0.043875, 0.060799, 0.087792, 0.15699, 0.33623", \
            "0.056018, 0.070873, 0.094055, 0.159, 0.3367", \
            "0.086449, 0.10233, 0.12452, 0.17859, 0.3438");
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
          values ("0.11177, 0.13317, 0.17539, 0.26353, 0.46852", \
            "0.13292, 0.15443, 0.19665, 0.28481, 0.48979", \
            "0.1735, 0.19564, 0.23859, 0.32788, 0.53278", \
            "0.22242, 0.24722, 0.29295, 0.38376, 0.58895", \
            "0.26752, 0.30079, 0.35638, 0.45195, 0.65747");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.030895, 0.051645, 0.098119, 0.21514, 0.50951", \
            "0.031157, 0.052151, 0.099066, 0.21541, 0.50954", \
            "0.032834, 0.053751, 0.10001, 0.21668, 0.50967", \
            "0.038964, 0.06039, 0.1055, 0.21914, 0.51032", \
            "0.057678, 0.082285, 0.12471, 0.22923, 0.51246");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0072902, 0.0073821, 0.0075121, 0.0076085, 0.0076508", \
            "0.0072257, 0.0073089, 0.0074651, 0.0075988, 0.0076592", \
            "0.0071202, 0.0071395, 0.0071793, 0.0070913, 0.0071827", \
            "0.0072554, 0.0072258, 0.0072652, 0.0073172, 0.0074251", \
            "0.0081202, 0.0079235, 0.0078261, 0.007841, 0.0078965");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.011441, 0.011546, 0.011682, 0.01177, 0.011809", \
            "0.01137, 0.011464, 0.011584, 0.011687, 0.011731", \
            "0.011256, 0.011297, 0.011374, 0.011416, 0.011482", \
            "0.011467, 0.011414, 0.01145, 0.011526, 0.01161", \
            "0.012528, 0.012244, 0.012108, 0.012097, 0.012138");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0073481, 0.0074565, 0.0076483, 0.00783, 0.0079316", \
            "0.0072867, 0.0073899, 0.0076047, 0.0078173, 0.0079376", \
            "0.007212, 0.0072426, 0.0073127, 0.0072863, 0.0074359", \
            "0.0073719, 0.0073473, 0.0073996, 0.0074852, 0.0076435", \
            "0.0082768, 0.0080693, 0.0079756, 0.008, 0.0080861");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.011357, 0.011462, 0.0116, 0.011691, 0.011732", \
            "0.011282, 0.011376, 0.0115, 0.011607, 0.011652", \
            "0.011161, 0.011202, 0.011281, 0.011331, 0.0114", \
            "0.011367, 0.011314, 0.011351, 0.011429, 0.011515", \
            "0.012421, 0.01214, 0.012009, 0.011995, 0.01204");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.014329, 0.014386, 0.014532, 0.014645, 0.014716", \
            "0.014158, 0.014205, 0.014332, 0.014438, 0.014505", \
            "0.014114, 0.014135, 0.01425, 0.014427, 0.014529", \
            "0.014549, 0.014467, 0.014499, 0.014667, 0.014807", \
            "0.016365, 0.016024, 0.015854, 0.01588, 0.015977");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        when : "A&B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0077532, 0.0078552, 0.0080159, 0.0081097, 0.0081055", \
            "0.0077058, 0.0078007, 0.0079622, 0.0080846, 0.0081043", \
            "0.0076007, 0.0076468, 0.007756, 0.0077965, 0.0078811", \
            "0.0076571, 0.0076888, 0.0077852, 0.007927, 0.0080334", \
            "0.0084077, 0.0083293, 0.0083323, 0.0084258, 0.0085408");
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
    cell_leakage_power : 99.062;
    leakage_power () {
      value : 81.538;
      when : "!A&!P&!Q";
    }
    leakage_power () {
      value : 116.44;
      when : "!A&P&!Q";
    }
    leakage_power () {
      value : 84.12;
      when : "A&!P&!Q";
    }
    leakage_power () {
      value : 96.8;
      when : "A&!P&Q";
    }
    leakage_power () {
      value : 116.41;
      when : "A&P&Q";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0042639;
      rise_capacitance : 0.004211;
      rise_capacitance_range (0.003289, 0.0044067);
      fall_capacitance : 0.0043167;
      fall_capacitance_range (0.0033839, 0.0044328);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0015322, -0.0015277, -0.0015246, -0.001523, -0.0015199");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0020297, 0.0020335, 0.0020379, 0.0020387, 0.0020404");
        }
      }
    }
    pin (P) {
      direction : input;
      capacitance : 0.0036318;
      rise_capacitance : 0.0039704;
      rise_capacitance_range (0.0032875, 0.0042562);
      fall_capacitance : 0.0032932;
      fall_capacitance_range (0.0032556, 0.0033197);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.00099968, -0.0010013, -0.0010045, -0.0010058, -0.0010069");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0010435, 0.0010368, 0.0010362, 0.0010351, 0.0010342");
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
          values ("0.07183, 0.088223, 0.12393, 0.20982, 0.41476", \
            "0.095099, 0.11145, 0.14702, 0.23276, 0.43774", \
            "0.14474, 0.16242, 0.19927, 0.28577, 0.49054", \
            "0.20209, 0.22327, 0.26172, 0.34886, 0.55418", \
            "0.28214, 0.31117, 0.35705, 0.44587, 0.65053");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.024626, 0.042745, 0.09049, 0.21341, 0.51004", \
            "0.025094, 0.043388, 0.091058, 0.2135, 0.51014", \
            "0.030872, 0.047319, 0.093299, 0.2151, 0.5105", \
            "0.041884, 0.056602, 0.097916, 0.21777, 0.51167", \
            "0.06184, 0.077944, 0.11351, 0.22374, 0.51344");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.070659, 0.085742, 0.11762, 0.19353, 0.37451", \
            "0.096252, 0.11137, 0.1434, 0.21917, 0.40018", \
            "0.14946, 0.16616, 0.1997, 0.27643, 0.45734", \
            "0.21387, 0.23393, 0.26988, 0.34792, 0.52919", \
            "0.31627, 0.34281, 0.38552, 0.4665, 0.64781");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.021823, 0.037137, 0.076587, 0.1782, 0.42392", \
            "0.022271, 0.037657, 0.076937, 0.17828, 0.42406", \
            "0.02823, 0.042373, 0.080044, 0.17991, 0.42443", \
            "0.039674, 0.052607, 0.086783, 0.18374, 0.42556", \
            "0.059576, 0.073858, 0.1039, 0.19216, 0.42873");
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.078581, 0.095024, 0.13077, 0.21664, 0.42152", \
            "0.10121, 0.11777, 0.1539, 0.23968, 0.44452", \
            "0.14802, 0.16563, 0.20249, 0.28896, 0.49374", \
            "0.20012, 0.22094, 0.25977, 0.34707, 0.55237", \
            "0.24391, 0.27321, 0.32024, 0.40991, 0.61473");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.024613, 0.042735, 0.090487, 0.21341, 0.51004", \
            "0.024909, 0.043306, 0.090988, 0.21358, 0.51015", \
            "0.029005, 0.046585, 0.092985, 0.21482, 0.51049", \
            "0.038835, 0.054673, 0.097658, 0.21743, 0.51141", \
            "0.059602, 0.076669, 0.1137, 0.22343, 0.51291");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0051301, 0.0053009, 0.0054464, 0.0055151, 0.00554", \
            "0.0049265, 0.0050741, 0.0052885, 0.0054142, 0.0054692", \
            "0.0050229, 0.005123, 0.0052165, 0.0052506, 0.0053504", \
            "0.0057907, 0.0058201, 0.0059117, 0.0060576, 0.0061423", \
            "0.0084165, 0.0083562, 0.0083664, 0.0084584, 0.0085758");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.009913, 0.010112, 0.010241, 0.01029, 0.010311", \
            "0.0096928, 0.0098396, 0.009878, 0.0099203, 0.0099449", \
            "0.0095315, 0.0096551, 0.0098265, 0.010037, 0.010127", \
            "0.010373, 0.010432, 0.010564, 0.010735, 0.010848", \
            "0.013367, 0.013344, 0.013409, 0.013556, 0.013699");
        }
      }
      internal_power () {
        related_pin : "P";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0056909, 0.0058755, 0.0060319, 0.0060933, 0.0061065", \
            "0.0055746, 0.0057632, 0.0060592, 0.0061718, 0.0062073", \
            "0.0053365, 0.0054613, 0.0055807, 0.0055955, 0.0056828", \
            "0.0053423, 0.0053925, 0.0055052, 0.0056825, 0.0057668", \
            "0.0059851, 0.0059438, 0.0059704, 0.0060746, 0.0062095");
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
    cell_leakage_power : 201.4;
    leakage_power () {
      value : 181.38;
      when : "!R1&!R2&!G1&!G2";
    }
    leakage_power () {
      value : 208.7;
      when : "R1&!R2&G1&!G2";
    }
    leakage_power () {
      value : 208.7;
      when : "!R1&R2&!G1&G2";
    }
    leakage_power () {
      value : 204.12;
      when : "R1&R2&G1&!G2";
    }
    leakage_power () {
      value : 204.12;
      when : "R1&R2&!G1&G2";
    }
    pin (R1) {
      direction : input;
      capacitance : 0.002775;
      rise_capacitance : 0.0027433;
      rise_capacitance_range (0.0018407, 0.0029456);
      fall_capacitance : 0.0028066;
      fall_capacitance_range (0.0019467, 0.002932);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0014682, -0.0014646, -0.0014622, -0.0014606, -0.0014577");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0019604, 0.0019605, 0.0019654, 0.0019665, 0.0019685");
        }
      }
    }
    pin (R2) {
      direction : input;
      capacitance : 0.0027807;
      rise_capacitance : 0.0027488;
      rise_capacitance_range (0.0018432, 0.0029518);
      fall_capacitance : 0.0028126;
      fall_capacitance_range (0.0019492, 0.002938);
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("-0.0014703, -0.0014666, -0.0014642, -0.0014627, -0.0014597");
        }
        fall_power (energy_5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          values ("0.0019624, 0.0019625, 0.0019673, 0.0019684, 0.0019705");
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
          values ("0.10142, 0.14141, 0.23537, 0.46745, 1.0231", \
            "0.12434, 0.16413, 0.258, 0.49013, 1.0459", \
            "0.18, 0.2207, 0.31475, 0.547, 1.1029", \
            "0.25018, 0.29318, 0.38786, 0.62124, 1.1771", \
            "0.35776, 0.40917, 0.50611, 0.73913, 1.2961");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.042071, 0.091719, 0.22144, 0.54891, 1.3351", \
            "0.042267, 0.0919, 0.22157, 0.54903, 1.3352", \
            "0.045531, 0.093577, 0.22191, 0.54934, 1.3353", \
            "0.053876, 0.097992, 0.22392, 0.55019, 1.3353", \
            "0.072524, 0.11191, 0.22838, 0.55166, 1.3369");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.06499, 0.083268, 0.12188, 0.21504, 0.43806", \
            "0.090272, 0.10877, 0.14732, 0.24028, 0.46326", \
            "0.14194, 0.16308, 0.2037, 0.29737, 0.52023", \
            "0.1988, 0.22498, 0.26901, 0.3642, 0.58746", \
            "0.27286, 0.30907, 0.36248, 0.46161, 0.68512");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.020697, 0.039386, 0.087679, 0.21317, 0.51712", \
            "0.021161, 0.039873, 0.088005, 0.21331, 0.51725", \
            "0.027265, 0.044465, 0.09061, 0.21446, 0.51755", \
            "0.037649, 0.053832, 0.09656, 0.21732, 0.51834", \
            "0.056247, 0.073896, 0.1121, 0.22414, 0.5202");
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
          values ("0.065645, 0.085357, 0.12891, 0.23453, 0.45751", \
            "0.091065, 0.11102, 0.1546, 0.26005, 0.48298", \
            "0.1437, 0.16713, 0.21348, 0.31866, 0.54139", \
            "0.2026, 0.2333, 0.28481, 0.39107, 0.6139", \
            "0.28085, 0.32621, 0.38609, 0.4924, 0.71513");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.021596, 0.04246, 0.10338, 0.22648, 0.51773", \
            "0.022105, 0.042868, 0.10358, 0.2266, 0.51778", \
            "0.028779, 0.048577, 0.10607, 0.22656, 0.51804", \
            "0.041176, 0.06149, 0.11358, 0.22852, 0.51852", \
            "0.064503, 0.087534, 0.12591, 0.23108, 0.51909");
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
          values ("0.15716, 0.19879, 0.29574, 0.52992, 1.0864", \
            "0.18207, 0.22388, 0.32112, 0.55518, 1.1115", \
            "0.23688, 0.27853, 0.37544, 0.6098, 1.1662", \
            "0.30689, 0.34959, 0.44808, 0.68361, 1.2404", \
            "0.40953, 0.45346, 0.55551, 0.79991, 1.3638");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.041857, 0.091501, 0.2214, 0.5489, 1.3351", \
            "0.042001, 0.091637, 0.22156, 0.54902, 1.3352", \
            "0.041915, 0.09163, 0.22157, 0.54922, 1.3353", \
            "0.043159, 0.093964, 0.2237, 0.54973, 1.3353", \
            "0.044891, 0.097728, 0.23298, 0.56432, 1.3423");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "!R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0063991, 0.0064978, 0.0065842, 0.006584, 0.0060821", \
            "0.0062414, 0.0063189, 0.0063858, 0.006395, 0.0059248", \
            "0.0063929, 0.0064453, 0.0065222, 0.0065908, 0.0061996", \
            "0.0072069, 0.007231, 0.0072864, 0.0073605, 0.0071151", \
            "0.0099794, 0.0099631, 0.0099813, 0.010039, 0.0099948");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0081651, 0.0082514, 0.0082875, 0.0083004, 0.008305", \
            "0.0079439, 0.0080127, 0.0079359, 0.0079243, 0.0079327", \
            "0.0080971, 0.0081939, 0.0082889, 0.00838, 0.0084057", \
            "0.0089422, 0.0090012, 0.0090929, 0.0091701, 0.0092102", \
            "0.011805, 0.011807, 0.011863, 0.011943, 0.011999");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.019194, 0.019562, 0.019875, 0.020012, 0.020073", \
            "0.018846, 0.019247, 0.019503, 0.019622, 0.019686", \
            "0.018757, 0.019222, 0.019569, 0.019608, 0.019679", \
            "0.019511, 0.01999, 0.02035, 0.02059, 0.020683", \
            "0.022273, 0.022711, 0.023054, 0.02324, 0.023354");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.017597, 0.01784, 0.018179, 0.018338, 0.017847", \
            "0.017249, 0.017488, 0.017769, 0.017903, 0.017427", \
            "0.017166, 0.017407, 0.017729, 0.017913, 0.017523", \
            "0.017929, 0.018151, 0.018448, 0.018713, 0.018496", \
            "0.020696, 0.020889, 0.021166, 0.021398, 0.021438");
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
          values ("0.10101, 0.14091, 0.23481, 0.46685, 1.0225", \
            "0.12392, 0.16365, 0.25745, 0.48954, 1.0453", \
            "0.17951, 0.22015, 0.31414, 0.54635, 1.1022", \
            "0.24953, 0.29247, 0.38711, 0.62045, 1.1763", \
            "0.35683, 0.40818, 0.5051, 0.73809, 1.2951");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.042039, 0.091645, 0.22137, 0.54884, 1.3351", \
            "0.0422, 0.091841, 0.22149, 0.54896, 1.3351", \
            "0.045552, 0.093553, 0.22184, 0.54927, 1.3353", \
            "0.053783, 0.097901, 0.22385, 0.55014, 1.3352", \
            "0.072357, 0.11175, 0.22822, 0.55157, 1.3368");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.064752, 0.082984, 0.12157, 0.21471, 0.43772", \
            "0.090039, 0.10849, 0.14699, 0.23994, 0.46291", \
            "0.1416, 0.1627, 0.20329, 0.29694, 0.51981", \
            "0.1983, 0.22442, 0.26843, 0.36359, 0.58687", \
            "0.2721, 0.30824, 0.36162, 0.46073, 0.68426");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.020692, 0.039382, 0.087655, 0.21315, 0.51711", \
            "0.021189, 0.039897, 0.088016, 0.21329, 0.51723", \
            "0.027232, 0.044457, 0.090574, 0.21448, 0.51753", \
            "0.037613, 0.053794, 0.096474, 0.2173, 0.51832", \
            "0.056086, 0.073677, 0.11193, 0.2241, 0.52015");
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
          values ("0.15731, 0.1988, 0.29555, 0.52947, 1.0857", \
            "0.18222, 0.2239, 0.32096, 0.55476, 1.1109", \
            "0.23711, 0.27863, 0.37537, 0.60951, 1.1657", \
            "0.30731, 0.34988, 0.44821, 0.68357, 1.2401", \
            "0.41036, 0.45416, 0.55606, 0.8003, 1.364");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.041824, 0.091441, 0.22134, 0.54884, 1.3351", \
            "0.041966, 0.091579, 0.2215, 0.54896, 1.3351", \
            "0.041887, 0.091572, 0.2215, 0.54917, 1.3352", \
            "0.04311, 0.0939, 0.22361, 0.54966, 1.3353", \
            "0.044826, 0.097615, 0.23285, 0.56422, 1.3422");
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
          values ("0.06537, 0.084914, 0.12816, 0.23401, 0.45702", \
            "0.090788, 0.11058, 0.15388, 0.25953, 0.48248", \
            "0.14328, 0.16656, 0.21265, 0.31808, 0.54083", \
            "0.20196, 0.23249, 0.2838, 0.39036, 0.61322", \
            "0.27985, 0.32493, 0.38481, 0.49157, 0.71435");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.021473, 0.042175, 0.10318, 0.22672, 0.51778", \
            "0.021952, 0.042546, 0.10338, 0.22682, 0.51783", \
            "0.028653, 0.048303, 0.106, 0.22681, 0.51807", \
            "0.040993, 0.061066, 0.11353, 0.22884, 0.51857", \
            "0.064069, 0.087032, 0.12617, 0.23156, 0.51915");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "!R1";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0064081, 0.0065026, 0.0065851, 0.0065832, 0.0060821", \
            "0.0062502, 0.0063237, 0.0063851, 0.0063914, 0.00592", \
            "0.0064038, 0.0064534, 0.0065267, 0.0065933, 0.0062008", \
            "0.0072195, 0.0072415, 0.0072939, 0.0073641, 0.0071163", \
            "0.0099947, 0.009977, 0.0099928, 0.010047, 0.0099996");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0080851, 0.008167, 0.0082009, 0.008213, 0.0082173", \
            "0.0078647, 0.0079293, 0.0078518, 0.0078394, 0.0078472", \
            "0.0080203, 0.0081134, 0.0082043, 0.0082917, 0.0083164", \
            "0.0088675, 0.0089237, 0.0090118, 0.0090859, 0.0091244", \
            "0.011733, 0.011733, 0.011786, 0.011863, 0.011916");
        }
      }
      internal_power () {
        related_pin : "R1";
        when : "R2";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.017754, 0.017989, 0.018313, 0.018451, 0.017944", \
            "0.017406, 0.017637, 0.017905, 0.01802, 0.017528", \
            "0.017317, 0.017549, 0.017859, 0.018026, 0.01762", \
            "0.018071, 0.018286, 0.018573, 0.018823, 0.018591", \
            "0.020833, 0.021019, 0.021289, 0.021505, 0.021533");
        }
      }
      internal_power () {
        related_pin : "R2";
        when : "R1";
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.019037, 0.019402, 0.019714, 0.019853, 0.019914", \
            "0.018689, 0.019085, 0.019339, 0.019459, 0.019524", \
            "0.018606, 0.019065, 0.019411, 0.019446, 0.019517", \
            "0.019369, 0.01984, 0.020198, 0.020437, 0.020529", \
            "0.022136, 0.022568, 0.022909, 0.023098, 0.02321");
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
