library (cmp_flops) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.101");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.101");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }
  cell (case_tffr) {
    area : 40;
    cell_leakage_power : 60;
    leakage_power () {
      value : 60;
      when : "!CLK&!T&RESET_B&!Q";
    }
    leakage_power () {
      value : 70;
      when : "!CLK&T&RESET_B&Q";
    }
    leakage_power () {
      value : 50;
      when : "CLK&!T&!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.2, 0.3", \
            "0.2, 0.3" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
            "0.25, 0.35", \
            "0.25, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.01, 0.02", \
            "0.01, 0.02" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.03, 0.03", \
            "0.03, 0.03" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.15, 0.25", \
            "0.15, 0.25" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.22", \
            "0.12, 0.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (T) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.11, 0.21", \
            "0.31, 0.41" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.16, 0.26", \
            "0.36, 0.46" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.05, -0.06", \
            "-0.07, -0.08" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.02, -0.03", \
            "-0.04, -0.09" \
          );
        }
      }
    }
  }
  cell (case_tffr_no_clear) {
    area : 40;
    cell_leakage_power : 60;
    leakage_power () {
      value : 60;
      when : "!CLK&!T&RESET_B&!Q";
    }
    leakage_power () {
      value : 70;
      when : "!CLK&T&RESET_B&Q";
    }
    leakage_power () {
      value : 50;
      when : "CLK&!T&!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.2, 0.3", \
            "0.2, 0.3" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.01, 0.02", \
            "0.01, 0.02" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.03, 0.03", \
            "0.03, 0.03" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.15, 0.25", \
            "0.15, 0.25" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.22", \
            "0.12, 0.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (T) {
      direction : input;
      capacitance : 0.0015;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.11, 0.21", \
            "0.31, 0.41" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.16, 0.26", \
            "0.36, 0.46" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.05, -0.06", \
            "-0.07, -0.08" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.02, -0.03", \
            "-0.04, -0.09" \
          );
        }
      }
    }
  }
  cell (cmp_dfrbp) {
    area : 50;
    cell_leakage_power : 105;
    leakage_power () {
      value : 100;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 110;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 90;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.2, 0.3", \
            "0.2, 0.3" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
            "0.25, 0.35", \
            "0.25, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.01, 0.02", \
            "0.01, 0.02" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.03, 0.03", \
            "0.03, 0.03" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.15, 0.25", \
            "0.15, 0.25" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.22", \
            "0.12, 0.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.15, 0.25", \
            "0.35, 0.45" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.05, -0.06", \
            "-0.07, -0.08" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.02, -0.03", \
            "-0.04, -0.09" \
          );
        }
      }
    }
  }
  cell (cmp_dfrbp_no_setup_fall) {
    area : 50;
    cell_leakage_power : 105;
    leakage_power () {
      value : 100;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 110;
      when : "!CLK&!D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 90;
      when : "CLK&!D&!RESET_B&!Q&Q_N";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.2, 0.3", \
            "0.2, 0.3" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
            "0.25, 0.35", \
            "0.25, 0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.01, 0.02", \
            "0.01, 0.02" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.03, 0.03", \
            "0.03, 0.03" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.15, 0.25", \
            "0.15, 0.25" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.22", \
            "0.12, 0.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.005, 0.005", \
            "0.005, 0.005" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (D) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ( \
            "-0.05, -0.06", \
            "-0.07, -0.08" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.02, -0.03", \
            "-0.04, -0.09" \
          );
        }
      }
    }
  }
  cell (cmp_xor) {
    area : 14;
    cell_leakage_power : 24;
    leakage_power () {
      value : 20;
      when : "!A&!B&!X";
    }
    leakage_power () {
      value : 30;
      when : "A&B&!X";
    }
    leakage_power () {
      value : 25;
      when : "A&!B&X";
    }
    leakage_power () {
      value : 21;
      when : "!A&B&X";
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.05, 0.15", \
            "0.2, 0.3" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.31, 0.31", \
            "0.31, 0.31" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.08, 0.18", \
            "0.25, 0.35" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.09, 0.19", \
            "0.22, 0.32" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.31, 0.31", \
            "0.31, 0.31" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ( \
            "0.004, 0.014", \
            "0.004, 0.014" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.006, 0.006", \
            "0.006, 0.006" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
    }
  }
  cell (cmp_xor_no_transition) {
    area : 14;
    cell_leakage_power : 24;
    leakage_power () {
      value : 20;
      when : "!A&!B&!X";
    }
    leakage_power () {
      value : 30;
      when : "A&B&!X";
    }
    leakage_power () {
      value : 25;
      when : "A&!B&X";
    }
    leakage_power () {
      value : 21;
      when : "!A&B&X";
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        when : "!B";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.05, 0.15", \
            "0.2, 0.3" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.08, 0.18", \
            "0.25, 0.35" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.09, 0.19", \
            "0.22, 0.32" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.1, 0.2" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (power_2x2) {
          values ( \
            "0.004, 0.014", \
            "0.004, 0.014" \
          );
        }
        fall_power (power_2x2) {
          values ( \
            "0.006, 0.006", \
            "0.006, 0.006" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
    }
  }
}
