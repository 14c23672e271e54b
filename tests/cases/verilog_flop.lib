library (cases_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.25");
    index_2 ("0.001, 0.006, 0.02");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.12, 0.6");
    index_2 ("0.02, 0.12, 0.6");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.12, 0.6");
  }
  cell (case_tffr) {
    area : 2.0;
    cell_description : "Toggle flip-flop with active-low reset";
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(T^IQ)";
      clear : "!RESET_B";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ( \
            "0.12, 0.13, 0.14" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ( \
            "0.15, 0.16, 0.17" \
          );
        }
      }
    }
    pin (T) {
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.05, 0.051, 0.052", \
            "0.06, 0.061, 0.062", \
            "0.07, 0.071, 0.072" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.07, 0.071, 0.072", \
            "0.08, 0.081, 0.082", \
            "0.09, 0.091, 0.092" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.04, -0.039, -0.038", \
            "-0.03, -0.029, -0.028", \
            "-0.02, -0.019, -0.018" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.06, -0.059, -0.058", \
            "-0.05, -0.049, -0.048", \
            "-0.04, -0.039, -0.038" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.004;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.09, 0.091, 0.092", \
            "0.1, 0.101, 0.102", \
            "0.11, 0.111, 0.112" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.02, 0.021, 0.022", \
            "0.03, 0.031, 0.032", \
            "0.04, 0.041, 0.042" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ( \
            "0.17, 0.18, 0.19" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.21, 0.211, 0.212", \
            "0.22, 0.221, 0.222", \
            "0.23, 0.231, 0.232" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.042, 0.043, 0.044", \
            "0.052, 0.053, 0.054", \
            "0.062, 0.063, 0.064" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.24, 0.241, 0.242", \
            "0.25, 0.251, 0.252", \
            "0.26, 0.261, 0.262" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.048, 0.049, 0.05", \
            "0.058, 0.059, 0.06", \
            "0.068, 0.069, 0.07" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.18, 0.181, 0.182", \
            "0.19, 0.191, 0.192", \
            "0.2, 0.201, 0.202" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.036, 0.037, 0.038", \
            "0.046, 0.047, 0.048", \
            "0.056, 0.057, 0.058" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.27, 0.271, 0.272", \
            "0.28, 0.281, 0.282", \
            "0.29, 0.291, 0.292" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.054, 0.055, 0.056", \
            "0.064, 0.065, 0.066", \
            "0.074, 0.075, 0.076" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.3, 0.301, 0.302", \
            "0.31, 0.311, 0.312", \
            "0.32, 0.321, 0.322" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.06, 0.061, 0.062", \
            "0.07, 0.071, 0.072", \
            "0.08, 0.081, 0.082" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.33, 0.331, 0.332", \
            "0.34, 0.341, 0.342", \
            "0.35, 0.351, 0.352" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.066, 0.067, 0.068", \
            "0.076, 0.077, 0.078", \
            "0.086, 0.087, 0.088" \
          );
        }
      }
    }
  }
  cell (case_srmux) {
    area : 2.0;
    cell_description : "D flip-flop whose D is P while LOAD is high, else SI";
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(LOAD&P)|(!LOAD&SI)";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ( \
            "0.14, 0.15, 0.16" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.02, 0.12, 0.6");
          values ( \
            "0.16, 0.17, 0.18" \
          );
        }
      }
    }
    pin (LOAD) {
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.11, 0.111, 0.112", \
            "0.12, 0.121, 0.122", \
            "0.13, 0.131, 0.132" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.13, 0.131, 0.132", \
            "0.14, 0.141, 0.142", \
            "0.15, 0.151, 0.152" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.08, -0.079, -0.078", \
            "-0.07, -0.069, -0.068", \
            "-0.06, -0.059, -0.058" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.1, -0.099, -0.098", \
            "-0.09, -0.089, -0.088", \
            "-0.08, -0.079, -0.078" \
          );
        }
      }
    }
    pin (P) {
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.04, 0.041, 0.042", \
            "0.05, 0.051, 0.052", \
            "0.06, 0.061, 0.062" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.06, 0.061, 0.062", \
            "0.07, 0.071, 0.072", \
            "0.08, 0.081, 0.082" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.02, -0.019, -0.018", \
            "-0.01, -0.009, -0.008", \
            "0, 0.001, 0.002" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.03, -0.029, -0.028", \
            "-0.02, -0.019, -0.018", \
            "-0.01, -0.009, -0.008" \
          );
        }
      }
    }
    pin (SI) {
      direction : "input";
      max_transition : 1.5;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.03, 0.031, 0.032", \
            "0.04, 0.041, 0.042", \
            "0.05, 0.051, 0.052" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "0.05, 0.051, 0.052", \
            "0.06, 0.061, 0.062", \
            "0.07, 0.071, 0.072" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.05, -0.049, -0.048", \
            "-0.04, -0.039, -0.038", \
            "-0.03, -0.029, -0.028" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.12, 0.6");
          index_2 ("0.02, 0.12, 0.6");
          values ( \
            "-0.07, -0.069, -0.068", \
            "-0.06, -0.059, -0.058", \
            "-0.05, -0.049, -0.048" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.2;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.36, 0.361, 0.362", \
            "0.37, 0.371, 0.372", \
            "0.38, 0.381, 0.382" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.072, 0.073, 0.074", \
            "0.082, 0.083, 0.084", \
            "0.092, 0.093, 0.094" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.39, 0.391, 0.392", \
            "0.4, 0.401, 0.402", \
            "0.41, 0.411, 0.412" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.08, 0.25");
          index_2 ("0.001, 0.006, 0.02");
          values ( \
            "0.078, 0.079, 0.08", \
            "0.088, 0.089, 0.09", \
            "0.098, 0.099, 0.1" \
          );
        }
      }
    }
  }
}
