/* Test library in the format of `egmull char`, with made-up delays. */
library ("egmull__tt_025C_0v50") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.5;
  default_operating_conditions : "tt_025C_0v50";
  operating_conditions ("tt_025C_0v50") {
    process : 1;
    temperature : 25;
    voltage : 0.5;
  }
  voltage_map ("VPWR", 0.5);
  voltage_map ("VPB", 0.5);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template ("delay_template") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  cell ("egmull__inv_1") {
    area : 7.5072;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0036;
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_ground_pin : "VGND";
      related_power_pin : "VPWR";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_fall ("delay_template") {
          index_1 ("0.02, 0.05, 0.1, 0.2, 0.5");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "2.00, 2.01, 2.02, 2.03, 2.04", \
            "2.10, 2.11, 2.12, 2.13, 2.14", \
            "2.20, 2.21, 2.22, 2.23, 2.24", \
            "2.30, 2.31, 2.32, 2.33, 2.34", \
            "2.40, 2.41, 2.42, 2.43, 2.44" \
          );
        }
        cell_rise ("delay_template") {
          index_1 ("0.03, 0.06, 0.12, 0.24, 0.6");
          index_2 ("0.001, 0.003, 0.008, 0.02, 0.05");
          values ( \
            "1.00, 1.01, 1.02, 1.03, 1.04", \
            "1.10, 1.11, 1.12, 1.13, 1.14", \
            "1.20, 1.21, 1.22, 1.23, 1.24", \
            "1.30, 1.31, 1.32, 1.33, 1.34", \
            "1.40, 1.41, 1.42, 1.43, 1.44" \
          );
        }
      }
    }
  }
}
