library (cases) {
  cell (cell_twice) {
    leakage_power () {
      value : 10;
      when : "A&!Y";
    }
    leakage_power () {
      value : 12;
      when : "A";
    }
    leakage_power () {
      value : 20;
      when : "!A&Y";
    }
  }
  cell (cell_or) {
    leakage_power () {
      value : 10;
      when : "A|B";
    }
  }
  cell (cell_word) {
    leakage_power () {
      value : ten;
      when : "A&!Y";
    }
  }
}
