/* table.lib with nan in index_2 and in each row */
library (table) {
  time_unit : "1ns";
  cell (wo_table) {
    area : 1;
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, nan, 0.04");
          values ( \
            "1, nan, 4", \
            "3, nan, 9" \
          );
        }
      }
    }
  }
}
