library ("truncated") {
    cell ("a") {
        area : 1.0;
        pin ("A") {
            direction : "input";
