library ("stray") {
    cell ("a") {
        area : 1.0;
        "loose";
    }
}
