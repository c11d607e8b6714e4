/* Reader case: a table whose values hold a word, on line 16 */
library ("not_numbers") {
    lu_table_template ("del_1_2") {
        variable_1 : "input_net_transition";
        index_1("0.01, 0.1");
    }
    cell ("a") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2") {
                    values("0.1, abc");
                }
            }
        }
    }
}
