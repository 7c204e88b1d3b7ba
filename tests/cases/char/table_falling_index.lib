/* table.lib with a falling index_1 */
library (table) {
  time_unit : "1ns";
  cell (wo_table) {
    area : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.3, 0.1");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "1, 2, 4", \
            "3, 5, 9" \
          );
        }
      }
    }
  }
}
