/* made-up library for the noise model tests */
library (noise_lib) {
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, ff);
    nom_voltage : 1.2;
    nom_temperature : 125;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("5, 40");
        index_2 ("1, 16");
    }
    lu_table_template (delay_3x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("5, 20, 40");
        index_2 ("1, 4, 16");
    }
    cell (noise_inv) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("100, 100", \
                            "100, 100");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("100, 100", \
                            "100, 100");
                }
            }
        }
    }
    cell (noise_ramp) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 1.5;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise (delay_3x3) {
                    index_1 ("5, 20, 40");
                    index_2 ("1, 4, 16");
                    values ("10, 14, 31", \
                            "12, 17, 35", \
                            "15, 21, 42");
                }
                cell_fall (delay_3x3) {
                    index_1 ("5, 20, 40");
                    index_2 ("1, 4, 16");
                    values ("11, 15, 33", \
                            "13, 19, 37", \
                            "16, 24, 45");
                }
            }
        }
    }
    cell (noise_xor) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (B) {
            direction : input;
            capacitance : 3;
        }
        pin (X) {
            direction : output;
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("100, 100", \
                            "100, 100");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("100, 100", \
                            "100, 100");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("80, 80", \
                            "80, 80");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("80, 80", \
                            "80, 80");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("25, 25", \
                            "25, 25");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("25, 25", \
                            "25, 25");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("20, 20", \
                            "20, 20");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("20, 20", \
                            "20, 20");
                }
            }
        }
    }
    cell (noise_xor_swapped) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (B) {
            direction : input;
            capacitance : 3;
        }
        pin (X) {
            direction : output;
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("20, 20", \
                            "20, 20");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("20, 20", \
                            "20, 20");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("25, 25", \
                            "25, 25");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("25, 25", \
                            "25, 25");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("80, 80", \
                            "80, 80");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("80, 80", \
                            "80, 80");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("100, 100", \
                            "100, 100");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("100, 100", \
                            "100, 100");
                }
            }
        }
    }
    cell (noise_split) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("40, 40", \
                            "40, 40");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("80, 80", \
                            "80, 80");
                }
            }
        }
    }
    cell (noise_split_swapped) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("80, 80", \
                            "80, 80");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("40, 40", \
                            "40, 40");
                }
            }
        }
    }
    cell (noise_half) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("50, 50", \
                            "50, 50");
                }
            }
        }
    }
    cell (noise_near) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (B) {
            direction : input;
            capacitance : 3;
        }
        pin (X) {
            direction : output;
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
            }
        }
    }
    cell (noise_near_swapped) {
        area : 1;
        pin (A) {
            direction : input;
            capacitance : 2;
        }
        pin (B) {
            direction : input;
            capacitance : 3;
        }
        pin (X) {
            direction : output;
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!B";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("9.99, 9.99", \
                            "9.99, 9.99");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                timing_type : combinational;
                when : "!A";
                cell_rise (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
                cell_fall (delay_2x2) {
                    index_1 ("5, 40");
                    index_2 ("1, 16");
                    values ("10.01, 10.01", \
                            "10.01, 10.01");
                }
            }
        }
    }
}
