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
    area : 32.6592;
    pin (A) {
      direction : input;
      capacitance : 0.0030783;
      rise_capacitance : 0.0030911;
      rise_capacitance_range (0.0025946, 0.0032958);
      fall_capacitance : 0.0030655;
      fall_capacitance_range (0.0026466, 0.0032395);
    }
    pin (B) {
      direction : input;
      capacitance : 0.0031383;
      rise_capacitance : 0.0031555;
      rise_capacitance_range (0.0026483, 0.0033623);
      fall_capacitance : 0.003121;
      fall_capacitance_range (0.002706, 0.0032926);
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0035067;
      rise_capacitance : 0.0035537;
      rise_capacitance_range (0.0031783, 0.0037089);
      fall_capacitance : 0.0034597;
      fall_capacitance_range (0.0031878, 0.0035867);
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
          values ("0.096962, 0.11498, 0.15256, 0.2394, 0.44466", \
            "0.12122, 0.13921, 0.1768, 0.26347, 0.46874", \
            "0.1768, 0.19557, 0.23386, 0.32072, 0.52602", \
            "0.24085, 0.26277, 0.30325, 0.39156, 0.59709", \
            "0.30337, 0.33357, 0.38351, 0.47494, 0.6792");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.10307, 0.11846, 0.14757, 0.20908, 0.34971", \
            "0.12687, 0.14218, 0.17122, 0.23259, 0.37316", \
            "0.18166, 0.19783, 0.22789, 0.28998, 0.43041", \
            "0.24511, 0.26437, 0.29766, 0.36254, 0.504", \
            "0.30882, 0.33492, 0.3772, 0.44833, 0.59057");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.097135, 0.11527, 0.15314, 0.24034, 0.44584", \
            "0.12134, 0.13945, 0.17728, 0.2643, 0.46981", \
            "0.17697, 0.19575, 0.23411, 0.32122, 0.52676", \
            "0.24088, 0.26279, 0.30319, 0.39151, 0.59714", \
            "0.30326, 0.33347, 0.38332, 0.47439, 0.67841");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.1033, 0.11871, 0.14789, 0.20945, 0.35013", \
            "0.12709, 0.14243, 0.17152, 0.23294, 0.37356", \
            "0.18199, 0.19816, 0.22823, 0.29036, 0.43083", \
            "0.24569, 0.26496, 0.29823, 0.36312, 0.50457", \
            "0.3099, 0.336, 0.37827, 0.44935, 0.59154");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0056984, 0.0058324, 0.0060042, 0.0061206, 0.0061664", \
            "0.0056178, 0.0057352, 0.0059699, 0.0061446, 0.006224", \
            "0.0054848, 0.0055336, 0.0056346, 0.0056533, 0.0057728", \
            "0.0055703, 0.0055802, 0.0056541, 0.0057802, 0.0059143", \
            "0.0062788, 0.0061652, 0.0061252, 0.0061743, 0.0062766");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0098196, 0.009971, 0.010132, 0.010225, 0.010262", \
            "0.0097322, 0.0098628, 0.010007, 0.010107, 0.010154", \
            "0.0096026, 0.0096786, 0.0098328, 0.010029, 0.010129", \
            "0.0097328, 0.0097416, 0.0098307, 0.0099789, 0.010092", \
            "0.010548, 0.01039, 0.010341, 0.010407, 0.010507");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0057556, 0.0059177, 0.0061607, 0.0063594, 0.006458", \
            "0.0056842, 0.0058301, 0.0061284, 0.0063784, 0.006512", \
            "0.0055942, 0.0056567, 0.0057914, 0.0058703, 0.0060452", \
            "0.0057122, 0.0057285, 0.0058181, 0.0059796, 0.0061651", \
            "0.0064546, 0.0063401, 0.0063078, 0.006374, 0.0065118");
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.25, 0.6, 1.5");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0097192, 0.0098804, 0.010063, 0.010175, 0.010223", \
            "0.0096306, 0.0097706, 0.0099348, 0.010054, 0.010113", \
            "0.0095079, 0.0095889, 0.0097547, 0.0099685, 0.010082", \
            "0.0096448, 0.0096556, 0.0097508, 0.0099116, 0.010039", \
            "0.010459, 0.010305, 0.010262, 0.010335, 0.010447");
        }
      }
    }
  }
}
