/* Writer case: statements that follow subgroups, as the kit writes fa_1 */
library ("order") {
    delay_model : "table_lookup";
    cell ("adder") {
        leakage_power () {
            value : 0.0012;
            when : "A";
        }
        leakage_power () {
            value : 0.0034;
            when : "!A";
        }
        area : 20.0192;
        cell_leakage_power : 0.0023;
        pin ("A") {
            direction : "input";
        }
        cell_footprint : "fa";
        pin ("Y") {
            direction : "output";
            function : "A";
        }
    }
}
