/*
 * A comment closed on line 3, and a line left over from it
 */
 *
library ("stray") {
    cell ("a") {
        area : 1.0;
    }
}
