library ("comment") {
    cell ("a") {
        /* this comment never ends
        area : 1.0;
    }
}
