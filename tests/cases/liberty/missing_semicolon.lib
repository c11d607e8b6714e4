library ("semicolon") {
    cell ("a") {
        area : 1.0;
        cell_footprint : "a" pin ("A") {
            direction : "input";
        }
    }
}
