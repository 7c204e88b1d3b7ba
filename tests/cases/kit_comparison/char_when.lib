/* Test input: char.lib with a when group written in the kit's style, "(A)" */
library (kit_by_char) {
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
  cell (sg13g2_inv_1) {
    area : 5;
    cell_leakage_power : 55;
    leakage_power () {
      value : 20;
      when : "!A&Y";
    }
    leakage_power () {
      value : 80;
      when : "A&!Y";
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
          values ("0.218, 0.218", "0.218, 0.218");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.08, 0.08", "0.08, 0.08");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.1665, 0.1665", "0.1665, 0.1665");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.06, 0.06", "0.06, 0.06");
        }
      }
      timing () {
        related_pin : "A";
        when : "(A)";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.075, 0.075", "0.075, 0.075");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.16, 0.16", "0.16, 0.16");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.055, 0.055", "0.055, 0.055");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.0021, 0.0021", "0.0021, 0.0021");
        }
        fall_power (energy_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.01, 0.05");
          values ("0.0019, 0.0019", "0.0019, 0.0019");
        }
      }
    }
  }
}
