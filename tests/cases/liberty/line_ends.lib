/* Reader case: simple attributes whose line ends without ';' */
library ("line_ends") {
    delay_model : "table_lookup";
    default_operating_conditions : "typical"	
    operating_conditions ("typical") {
        voltage : 1.8 /* a comment before the line end */
        process : 1.0;
    }
    cell ("a") {
        area : 1.0
    }
}
