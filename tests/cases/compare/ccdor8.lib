/* Hand-written test input with made-up values, in the form that kodyn.characterise is to write for CCDOR8 */
library (kodyn_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (table_5x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
    index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (table_5x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
    index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
  }
  power_lut_template (table_5_1) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
  }
  cell (CCDOR8) {
    area : 46;
    cell_leakage_power : 2000;
    leakage_power () {
      when : "CLK & A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7";
      value : 950;
    }
    leakage_power () {
      when : "!CLK & A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7";
      value : 400;
    }
    leakage_power () {
      when : "CLK & !A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7";
      value : 2000;
    }
    leakage_power () {
      when : "CLK & A0 & !A1 & A2 & A3 & A4 & A5 & A6 & A7";
      value : 2010;
    }
    leakage_power () {
      when : "CLK & A0 & A1 & !A2 & A3 & A4 & A5 & A6 & A7";
      value : 2020;
    }
    leakage_power () {
      when : "CLK & A0 & A1 & A2 & !A3 & A4 & A5 & A6 & A7";
      value : 2500;
    }
    leakage_power () {
      when : "CLK & A0 & A1 & A2 & A3 & !A4 & A5 & A6 & A7";
      value : 2040;
    }
    leakage_power () {
      when : "CLK & A0 & A1 & A2 & A3 & A4 & !A5 & A6 & A7";
      value : 2050;
    }
    leakage_power () {
      when : "CLK & A0 & A1 & A2 & A3 & A4 & A5 & !A6 & A7";
      value : 2060;
    }
    leakage_power () {
      when : "CLK & A0 & A1 & A2 & A3 & A4 & A5 & A6 & !A7";
      value : 2070;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      internal_power () {
        /* 0.0015 + 0.01 slew */
        rise_power (table_5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          values ("0.0017, 0.0019, 0.0023, 0.0031, 0.0047");
        }
        /* 0.001 + 0.01 slew */
        fall_power (table_5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          values ("0.0012, 0.0014, 0.0018, 0.0026, 0.0042");
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A3) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A4) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A5) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A6) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (A7) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.05");
        }
      }
    }
    pin (VREF) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!CLK | (A0 & A1 & A2 & A3 & A4 & A5 & A6 & A7)";
      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;
        timing_type : combinational;
        /* 0.2 + 0.5 slew + 12 load */
        cell_rise (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.234, 0.27, 0.45, 0.81, 1.41", \
            "0.244, 0.28, 0.46, 0.82, 1.42", \
            "0.264, 0.3, 0.48, 0.84, 1.44", \
            "0.304, 0.34, 0.52, 0.88, 1.48", \
            "0.384, 0.42, 0.6, 0.96, 1.56" \
          );
        }
        /* 0.05 + 0.1 slew + 8 load */
        rise_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.068, 0.092, 0.212, 0.452, 0.852", \
            "0.07, 0.094, 0.214, 0.454, 0.854", \
            "0.074, 0.098, 0.218, 0.458, 0.858", \
            "0.082, 0.106, 0.226, 0.466, 0.866", \
            "0.098, 0.122, 0.242, 0.482, 0.882" \
          );
        }
        /* 0.4 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.43, 0.46, 0.61, 0.91, 1.41", \
            "0.44, 0.47, 0.62, 0.92, 1.42", \
            "0.46, 0.49, 0.64, 0.94, 1.44", \
            "0.5, 0.53, 0.68, 0.98, 1.48", \
            "0.58, 0.61, 0.76, 1.06, 1.56" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.303 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.333, 0.363, 0.513, 0.813, 1.313", \
            "0.343, 0.373, 0.523, 0.823, 1.323", \
            "0.363, 0.393, 0.543, 0.843, 1.343", \
            "0.403, 0.433, 0.583, 0.883, 1.383", \
            "0.483, 0.513, 0.663, 0.963, 1.463" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.301 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.331, 0.361, 0.511, 0.811, 1.311", \
            "0.341, 0.371, 0.521, 0.821, 1.321", \
            "0.361, 0.391, 0.541, 0.841, 1.341", \
            "0.401, 0.431, 0.581, 0.881, 1.381", \
            "0.481, 0.511, 0.661, 0.961, 1.461" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.304 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.334, 0.364, 0.514, 0.814, 1.314", \
            "0.344, 0.374, 0.524, 0.824, 1.324", \
            "0.364, 0.394, 0.544, 0.844, 1.344", \
            "0.404, 0.434, 0.584, 0.884, 1.384", \
            "0.484, 0.514, 0.664, 0.964, 1.464" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A3";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.301 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.331, 0.361, 0.511, 0.811, 1.311", \
            "0.341, 0.371, 0.521, 0.821, 1.321", \
            "0.361, 0.391, 0.541, 0.841, 1.341", \
            "0.401, 0.431, 0.581, 0.881, 1.381", \
            "0.481, 0.511, 0.661, 0.961, 1.461" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A4";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.305 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.335, 0.365, 0.515, 0.815, 1.315", \
            "0.345, 0.375, 0.525, 0.825, 1.325", \
            "0.365, 0.395, 0.545, 0.845, 1.345", \
            "0.405, 0.435, 0.585, 0.885, 1.385", \
            "0.485, 0.515, 0.665, 0.965, 1.465" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A5";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.309 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.339, 0.369, 0.519, 0.819, 1.319", \
            "0.349, 0.379, 0.529, 0.829, 1.329", \
            "0.369, 0.399, 0.549, 0.849, 1.349", \
            "0.409, 0.439, 0.589, 0.889, 1.389", \
            "0.489, 0.519, 0.669, 0.969, 1.469" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A6";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.302 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.332, 0.362, 0.512, 0.812, 1.312", \
            "0.342, 0.372, 0.522, 0.822, 1.322", \
            "0.362, 0.392, 0.542, 0.842, 1.342", \
            "0.402, 0.432, 0.582, 0.882, 1.382", \
            "0.482, 0.512, 0.662, 0.962, 1.462" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      timing () {
        related_pin : "A7";
        timing_sense : positive_unate;
        timing_type : combinational_fall;
        /* 0.306 + 0.5 slew + 10 load */
        cell_fall (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.336, 0.366, 0.516, 0.816, 1.316", \
            "0.346, 0.376, 0.526, 0.826, 1.326", \
            "0.366, 0.396, 0.546, 0.846, 1.346", \
            "0.406, 0.436, 0.586, 0.886, 1.386", \
            "0.486, 0.516, 0.666, 0.966, 1.466" \
          );
        }
        /* 0.04 + 0.1 slew + 6 load */
        fall_transition (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.054, 0.072, 0.162, 0.342, 0.642", \
            "0.056, 0.074, 0.164, 0.344, 0.644", \
            "0.06, 0.078, 0.168, 0.348, 0.648", \
            "0.068, 0.086, 0.176, 0.356, 0.656", \
            "0.084, 0.102, 0.192, 0.372, 0.672" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        /* 0.002 + 0.01 slew + 0.05 load */
        rise_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0023, 0.00245, 0.0032, 0.0047, 0.0072", \
            "0.0025, 0.00265, 0.0034, 0.0049, 0.0074", \
            "0.0029, 0.00305, 0.0038, 0.0053, 0.0078", \
            "0.0037, 0.00385, 0.0046, 0.0061, 0.0086", \
            "0.0053, 0.00545, 0.0062, 0.0077, 0.0102" \
          );
        }
        /* 0.004 + 0.01 slew + 0.1 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0044, 0.0047, 0.0062, 0.0092, 0.0142", \
            "0.0046, 0.0049, 0.0064, 0.0094, 0.0144", \
            "0.005, 0.0053, 0.0068, 0.0098, 0.0148", \
            "0.0058, 0.0061, 0.0076, 0.0106, 0.0156", \
            "0.0074, 0.0077, 0.0092, 0.0122, 0.0172" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A3";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A4";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A5";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A6";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
      internal_power () {
        related_pin : "A7";
        /* 0.001 + 0.01 slew + 0.05 load */
        fall_power (table_5x5_1) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.002, 0.005, 0.02, 0.05, 0.1");
          values ( \
            "0.0013, 0.00145, 0.0022, 0.0037, 0.0062", \
            "0.0015, 0.00165, 0.0024, 0.0039, 0.0064", \
            "0.0019, 0.00205, 0.0028, 0.0043, 0.0068", \
            "0.0027, 0.00285, 0.0036, 0.0051, 0.0076", \
            "0.0043, 0.00445, 0.0052, 0.0067, 0.0092" \
          );
        }
      }
    }
  }
}
