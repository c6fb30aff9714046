/* Test library fit for a flow, with made-up tables. */
library ("flowcase") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  default_operating_conditions : "tt_025C_0v50";
  lu_table_template ("delay_template") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template ("energy_template") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("case_inv") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.003;
      max_transition : 100;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("5, 30", "20, 50");
        }
        rise_transition ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("4, 60", "20, 80");
        }
        cell_fall ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("4, 25", "15, 40");
        }
        fall_transition ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("3, 40", "15, 70");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("0.1, 0.1", "0.2, 0.2");
        }
        fall_power ("energy_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("0.1, 0.1", "0.2, 0.2");
        }
      }
    }
  }
  cell ("case_buf") {
    area : 2;
    pin ("A") {
      direction : "input";
      capacitance : 0.004;
      max_transition : 100;
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      max_capacitance : 0.05;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("8, 40", "30, 60");
        }
        rise_transition ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("6, 50", "7, 52");
        }
        cell_fall ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("7, 30", "25, 50");
        }
        fall_transition ("delay_template") {
          index_1 ("10, 100");
          index_2 ("0.001, 0.05");
          values ("5, 45", "6, 47");
        }
      }
    }
  }
}
