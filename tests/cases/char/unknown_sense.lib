/* An inverter whose timing sense is not a Liberty sense */
library (unknown_sense) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (wo_sense) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : sideways_unate;
        cell_rise (scalar) {
          values ("0.1");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
        rise_transition (scalar) {
          values ("0.05");
        }
        fall_transition (scalar) {
          values ("0.05");
        }
      }
    }
  }
}
