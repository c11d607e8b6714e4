/* Writer case: groups the kit's hd corner does not have, written back unchanged */
library ("groups") {
    type ("bus4") {
        base_type : array;
        data_type : bit;
        bit_width : 4;
        bit_from : 3;
        bit_to : 0;
    }
    cell ("register_file") {
        area : 120.5000;
        bus ("D") {
            bus_type : "bus4";
            direction : "input";
            pin ("D[0]") {
                capacitance : 0.0021000;
            }
        }
        bundle ("Q") {
            members ("Q0", "Q1");
            direction : "output";
            function : "IQ";
        }
        latch ("IQ", "IQN") {
            enable : "G";
            data_in : "D[0]";
        }
        statetable ("G D", "IQ") {
            table : "H L : - : L, \
                     H H : - : H, \
                     L - : - : N";
        }
    }
}
