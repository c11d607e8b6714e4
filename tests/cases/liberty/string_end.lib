/* Reader case: the file ends inside the string that opens on line 5 */
library ("string_end") {
    cell ("a") {
        area : 1.0;
        cell_footprint : "a
