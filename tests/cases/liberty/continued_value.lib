library ("continued") {
    cell ("a") {
        area : 1.0 \
        cell_footprint : "a";
    }
}
