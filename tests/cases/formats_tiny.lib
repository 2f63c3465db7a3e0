library ("formats_tiny") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    default_max_transition : 1.500;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    cell ("formats_nand2_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.100;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.050, 0.400", \
                        "0.090, 0.450");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.040, 0.300", \
                        "0.080, 0.350");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.030, 0.700", \
                        "0.060, 0.720");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.020, 0.500", \
                        "0.050, 0.520");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.050, 0.400", \
                        "0.090, 0.450");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.040, 0.300", \
                        "0.080, 0.350");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.030, 0.700", \
                        "0.060, 0.720");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.020, 0.500", \
                        "0.050, 0.520");
                }
            }
        }
    }

    cell ("formats_inv_1") {
        area : 2.50;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.100;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.050, 0.400", \
                        "0.090, 0.450");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.040, 0.300", \
                        "0.080, 0.350");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.030, 0.700", \
                        "0.060, 0.720");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.020, 0.500", \
                        "0.050, 0.520");
                }
            }
        }
    }

    cell ("formats_buf_1") {
        area : 3.00;
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.100;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.050, 0.400", \
                        "0.090, 0.450");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.040, 0.300", \
                        "0.080, 0.350");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.030, 0.700", \
                        "0.060, 0.720");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.010, 1.500");
                    index_2("0.001, 0.100");
                    values("0.020, 0.500", \
                        "0.050, 0.520");
                }
            }
        }
    }
}
