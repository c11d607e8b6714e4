library ("semicolon") {
    technology("cmos")
    cell ("a") {
        area : 1.0;
    }
}
