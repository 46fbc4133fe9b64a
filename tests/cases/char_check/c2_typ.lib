/* C2 at typ_1p20V_25C, cut down from a library written by char/liberty.tcl */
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
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }
  cell (C2) {
    area : 29.0304;
    pin (A) {
      direction : input;
      capacitance : 0.0028133;
      rise_capacitance : 0.0028106;
      rise_capacitance_range (0.0019952, 0.0031418);
      fall_capacitance : 0.0028161;
      fall_capacitance_range (0.0020982, 0.0031241);
    }
    pin (B) {
      direction : input;
      capacitance : 0.002777;
      rise_capacitance : 0.0027892;
      rise_capacitance_range (0.0025173, 0.0028949);
      fall_capacitance : 0.0027649;
      fall_capacitance_range (0.0025153, 0.0028697);
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0044904;
      rise_capacitance : 0.0045163;
      rise_capacitance_range (0.0039665, 0.0047381);
      fall_capacitance : 0.0044645;
      fall_capacitance_range (0.0039763, 0.0047247);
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
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16318, 0.19254, 0.24896, 0.36747, 0.63415", \
            "0.18923, 0.2181, 0.27379, 0.39279, 0.65981", \
            "0.28486, 0.31334, 0.36919, 0.48802, 0.75598", \
            "0.49213, 0.52262, 0.58041, 0.70058, 0.96997", \
            "0.97761, 1.0167, 1.0878, 1.2242, 1.5065");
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
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.16361, 0.19285, 0.24918, 0.36776, 0.63454", \
            "0.18758, 0.21653, 0.27254, 0.39151, 0.65856", \
            "0.2658, 0.29446, 0.35072, 0.47002, 0.73772", \
            "0.43109, 0.46299, 0.52284, 0.64493, 0.91521", \
            "0.81083, 0.85041, 0.92317, 1.0633, 1.3522");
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
    }
  }
}
