library ("pincap_kit") {
    cell ("lojit_test__leakbuf_1") {
        area : 3.7536;
        pin ("A") {
            capacitance : 0.0050000000;
            direction : "input";
            fall_capacitance : 0.0052000000;
            internal_power () {
                related_pg_pin : "VPWR";
                fall_power ("scalar") {
                    values("0.0000000000");
                }
            }
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0048000000;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
}
