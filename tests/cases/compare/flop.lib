/* Hand-made kodyn-style Liberty of DFF2 for the flop comparison tests */
library (kodyn_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  lu_table_template (table_5x5_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.1, 0.3, 1");
    index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
  }
  lu_table_template (constraint_3x3_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.1, 0.4");
    index_2 ("0.01, 0.06, 0.3");
  }
  lu_table_template (pulse_3_1) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.06, 0.3");
  }
  cell (DFF2) {
    area : 80;
    cell_leakage_power : 655;
    leakage_power () {
      when : "!CLK&!D0&!D1&!Q0&!Q1";
      value : 500;
    }
    leakage_power () {
      when : "!CLK&!D0&!D1&!Q0&Q1";
      value : 565;
    }
    leakage_power () {
      when : "!CLK&!D0&!D1&Q0&!Q1";
      value : 630;
    }
    leakage_power () {
      when : "!CLK&!D0&!D1&Q0&Q1";
      value : 535;
    }
    leakage_power () {
      when : "!CLK&!D0&D1&!Q0&!Q1";
      value : 600;
    }
    leakage_power () {
      when : "!CLK&!D0&D1&!Q0&Q1";
      value : 505;
    }
    leakage_power () {
      when : "!CLK&!D0&D1&Q0&!Q1";
      value : 570;
    }
    leakage_power () {
      when : "!CLK&!D0&D1&Q0&Q1";
      value : 635;
    }
    leakage_power () {
      when : "!CLK&D0&!D1&!Q0&!Q1";
      value : 540;
    }
    leakage_power () {
      when : "!CLK&D0&!D1&!Q0&Q1";
      value : 605;
    }
    leakage_power () {
      when : "!CLK&D0&!D1&Q0&!Q1";
      value : 510;
    }
    leakage_power () {
      when : "!CLK&D0&!D1&Q0&Q1";
      value : 575;
    }
    leakage_power () {
      when : "!CLK&D0&D1&!Q0&!Q1";
      value : 640;
    }
    leakage_power () {
      when : "!CLK&D0&D1&!Q0&Q1";
      value : 545;
    }
    leakage_power () {
      when : "!CLK&D0&D1&Q0&!Q1";
      value : 610;
    }
    leakage_power () {
      when : "!CLK&D0&D1&Q0&Q1";
      value : 515;
    }
    leakage_power () {
      when : "CLK&!D0&!D1&!Q0&!Q1";
      value : 580;
    }
    leakage_power () {
      when : "CLK&!D0&!D1&!Q0&Q1";
      value : 645;
    }
    leakage_power () {
      when : "CLK&!D0&!D1&Q0&!Q1";
      value : 550;
    }
    leakage_power () {
      when : "CLK&!D0&!D1&Q0&Q1";
      value : 615;
    }
    leakage_power () {
      when : "CLK&!D0&D1&!Q0&!Q1";
      value : 520;
    }
    leakage_power () {
      when : "CLK&!D0&D1&!Q0&Q1";
      value : 585;
    }
    leakage_power () {
      when : "CLK&!D0&D1&Q0&!Q1";
      value : 650;
    }
    leakage_power () {
      when : "CLK&!D0&D1&Q0&Q1";
      value : 555;
    }
    leakage_power () {
      when : "CLK&D0&!D1&!Q0&!Q1";
      value : 620;
    }
    leakage_power () {
      when : "CLK&D0&!D1&!Q0&Q1";
      value : 525;
    }
    leakage_power () {
      when : "CLK&D0&!D1&Q0&!Q1";
      value : 590;
    }
    leakage_power () {
      when : "CLK&D0&!D1&Q0&Q1";
      value : 655;
    }
    leakage_power () {
      when : "CLK&D0&D1&!Q0&!Q1";
      value : 560;
    }
    leakage_power () {
      when : "CLK&D0&D1&!Q0&Q1";
      value : 625;
    }
    leakage_power () {
      when : "CLK&D0&D1&Q0&!Q1";
      value : 530;
    }
    leakage_power () {
      when : "CLK&D0&D1&Q0&Q1";
      value : 595;
    }
    ff (IQ0, IQN0) {
      clocked_on : "CLK";
      next_state : "D0";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "D1";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      rise_capacitance : 0.0038;
      fall_capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3_1) {
          index_1 ("0.01, 0.06, 0.3");
          values ("0.085, 0.11, 0.23");
        }
        fall_constraint (pulse_3_1) {
          index_1 ("0.01, 0.06, 0.3");
          values ("0.095, 0.12, 0.24");
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "0.063, 0.058, 0.034", \
            "0.079, 0.074, 0.05", \
            "0.139, 0.134, 0.11" \
          );
        }
        fall_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "0.073, 0.068, 0.044", \
            "0.089, 0.084, 0.06", \
            "0.149, 0.144, 0.12" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "-0.017, -0.022, -0.046", \
            "-0.001, -0.006, -0.03", \
            "0.059, 0.054, 0.03" \
          );
        }
        fall_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "-0.027, -0.032, -0.056", \
            "-0.011, -0.016, -0.04", \
            "0.049, 0.044, 0.02" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0015;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "0.083, 0.078, 0.054", \
            "0.099, 0.094, 0.07", \
            "0.159, 0.154, 0.13" \
          );
        }
        fall_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "0.053, 0.048, 0.024", \
            "0.069, 0.064, 0.04", \
            "0.129, 0.124, 0.1" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "-0.037, -0.042, -0.066", \
            "-0.021, -0.026, -0.05", \
            "0.039, 0.034, 0.01" \
          );
        }
        fall_constraint (constraint_3x3_1) {
          index_1 ("0.02, 0.1, 0.4");
          index_2 ("0.01, 0.06, 0.3");
          values ( \
            "-0.007, -0.012, -0.036", \
            "0.009, 0.004, -0.02", \
            "0.069, 0.064, 0.04" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.11, 0.13, 0.205, 0.505, 1.605", \
            "0.12, 0.14, 0.215, 0.515, 1.615", \
            "0.155, 0.175, 0.25, 0.55, 1.65", \
            "0.255, 0.275, 0.35, 0.65, 1.75", \
            "0.605, 0.625, 0.7, 1, 2.1" \
          );
        }
        rise_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
        cell_fall (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.12, 0.14, 0.215, 0.515, 1.615", \
            "0.13, 0.15, 0.225, 0.525, 1.625", \
            "0.165, 0.185, 0.26, 0.56, 1.66", \
            "0.265, 0.285, 0.36, 0.66, 1.76", \
            "0.615, 0.635, 0.71, 1.01, 2.11" \
          );
        }
        fall_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
      }
    }
    pin (QN0) {
      direction : output;
      function : "IQN0";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.14, 0.16, 0.235, 0.535, 1.635", \
            "0.15, 0.17, 0.245, 0.545, 1.645", \
            "0.185, 0.205, 0.28, 0.58, 1.68", \
            "0.285, 0.305, 0.38, 0.68, 1.78", \
            "0.635, 0.655, 0.73, 1.03, 2.13" \
          );
        }
        rise_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
        cell_fall (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.15, 0.17, 0.245, 0.545, 1.645", \
            "0.16, 0.18, 0.255, 0.555, 1.655", \
            "0.195, 0.215, 0.29, 0.59, 1.69", \
            "0.295, 0.315, 0.39, 0.69, 1.79", \
            "0.645, 0.665, 0.74, 1.04, 2.14" \
          );
        }
        fall_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.13, 0.15, 0.225, 0.525, 1.625", \
            "0.14, 0.16, 0.235, 0.535, 1.635", \
            "0.175, 0.195, 0.27, 0.57, 1.67", \
            "0.275, 0.295, 0.37, 0.67, 1.77", \
            "0.625, 0.645, 0.72, 1.02, 2.12" \
          );
        }
        rise_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
        cell_fall (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.1, 0.12, 0.195, 0.495, 1.595", \
            "0.11, 0.13, 0.205, 0.505, 1.605", \
            "0.145, 0.165, 0.24, 0.54, 1.64", \
            "0.245, 0.265, 0.34, 0.64, 1.74", \
            "0.595, 0.615, 0.69, 0.99, 2.09" \
          );
        }
        fall_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
      }
    }
    pin (QN1) {
      direction : output;
      function : "IQN1";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.135, 0.155, 0.23, 0.53, 1.63", \
            "0.145, 0.165, 0.24, 0.54, 1.64", \
            "0.18, 0.2, 0.275, 0.575, 1.675", \
            "0.28, 0.3, 0.375, 0.675, 1.775", \
            "0.63, 0.65, 0.725, 1.025, 2.125" \
          );
        }
        rise_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
        cell_fall (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.16, 0.18, 0.255, 0.555, 1.655", \
            "0.17, 0.19, 0.265, 0.565, 1.665", \
            "0.205, 0.225, 0.3, 0.6, 1.7", \
            "0.305, 0.325, 0.4, 0.7, 1.8", \
            "0.655, 0.675, 0.75, 1.05, 2.15" \
          );
        }
        fall_transition (table_5x5_1) {
          index_1 ("0.01, 0.03, 0.1, 0.3, 1");
          index_2 ("0.001, 0.005, 0.02, 0.08, 0.3");
          values ( \
            "0.019, 0.051, 0.171, 0.651, 2.411", \
            "0.021, 0.053, 0.173, 0.653, 2.413", \
            "0.028, 0.06, 0.18, 0.66, 2.42", \
            "0.048, 0.08, 0.2, 0.68, 2.44", \
            "0.118, 0.15, 0.27, 0.75, 2.51" \
          );
        }
      }
    }
  }
}
