/* An inverter with an input of no direction */
library (no_direction) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (wo_sense) {
    area : 1;
    pin (A) {
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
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
