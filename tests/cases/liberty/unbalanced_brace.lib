library ("unbalanced") {
    cell ("a") {
        area : 1.0;
    }
    }
    cell ("b") {
        area : 2.0;
    }
}
