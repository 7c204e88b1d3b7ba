/* Test input: ours.lib with a when "A" group, faster than the group without when */
library (ours) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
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
  cell (wo_inv_1) {
    area : 4;
    cell_leakage_power : 60;
    leakage_power () {
      value : 90;
      when : "A&!Y";
    }
    leakage_power () {
      value : 30;
      when : "!A&Y";
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.08, 0.08", "0.08, 0.08");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.3, 0.3", "0.3, 0.3");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      timing () {
        related_pin : "A";
        when : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.09, 0.09", "0.09, 0.09");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.07, 0.07", "0.07, 0.07");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.25, 0.25", "0.25, 0.25");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.05, 0.05", "0.05, 0.05");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.001, 0.001", "0.001, 0.001");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.003, 0.003", "0.003, 0.003");
        }
      }
    }
  }
}
