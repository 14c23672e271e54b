library (cases_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.08, 0.25");
    index_2 ("0.02, 0.06");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }
  cell (isopitch_tffr_1) {
    area : 55.296;
    leakage_power () {
      value : 413.0;
      when : "!CLK&T&RESET_B&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(T^IQ)";
      clear : "!RESET_B";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
    pin (T) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.6");
          values ( \
            "0.31, 0.5", \
            "0.5, 0.69" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      internal_power () {
        related_pin : "CLK";
        rise_power (power_2x2) {
          values ( \
            "0.010, 0.011", \
            "0.010, 0.011" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
  }
}
