/* Reader case: a timing group related to a pin the cell does not have */
library ("unknown_related_pin") {
  time_unit : "1ns";
  capacitive_load_unit(1, "pf");
  cell ("stray") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.001;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "B";
        cell_rise ("scalar") {
          values("0.1");
        }
      }
    }
  }
}
