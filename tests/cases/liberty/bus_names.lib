/* Reader case: bus and bit-range names written without quotes */
library ("bus_names") {
    type (data) {
        base_type : array;
        data_type : bit;
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
        downto : true;
    }
    cell (memory) {
        area : 100.0;
        pin (clk0) {
            direction : input;
            clock : true;
        }
        bus (din0) {
            bus_type : data;
            direction : input;
            capacitance : 0.0069;
            pin (din0[3:0]) {
                timing () {
                    related_pin : "clk0";
                    timing_type : setup_rising;
                    rise_constraint (scalar) {
                        values ("0.103");
                    }
                }
            }
            pin (din0[2]) {
                capacitance : 0.0071;
            }
        }
    }
}
