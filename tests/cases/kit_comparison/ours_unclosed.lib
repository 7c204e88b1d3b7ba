/* Test input: cut off inside the cell */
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
