/* Small kit-style flop library for the flop comparison tests */
library (kit_flop_test) {
  revision : "$Revision: 9.9 $";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.031");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.5");
  }
  cell (kit_dff) {
    area : 45;
    cell_leakage_power : 450;
    leakage_power () {
      value : 300;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 310;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 320;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 330;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 500;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 450;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 600;
      when : "!CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 460;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 510;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 470;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 520;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 480;
      when : "CLK&D&RESET_B&!Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.031");
          values ( \
            "0.162, 0.222", \
            "0.202, 0.262" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.031");
          values ("0.02, 0.12", "0.02, 0.12");
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.031");
          values ( \
            "0.152, 0.212", \
            "0.192, 0.252" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.031");
          values ("0.02, 0.1", "0.02, 0.1");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.031");
          values ("0.5, 0.6", "0.5, 0.6");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0028;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.02, 0.5");
          values ("0.094, 0.19");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.02, 0.5");
          values ("0.124, 0.22");
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0014;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "-0.064, -0.256", \
            "0.032, -0.16" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "-0.034, -0.226", \
            "0.062, -0.13" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "0.118, 0.166", \
            "0.262, 0.31" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.5");
          values ( \
            "0.108, 0.156", \
            "0.252, 0.3" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_2) {
          index_1 ("0.02, 0.5");
          values ("0.3, 0.4");
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
