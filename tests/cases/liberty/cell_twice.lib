/* Reader case: cell a on lines 3 and 9, with different areas */
library ("twice") {
    cell ("a") {
        area : 1.0;
        pin ("A") {
            direction : "input";
        }
    }
    cell (a) {
        area : 2.0;
    }
}
