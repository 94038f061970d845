/* made-up library for the reader tests */
library (small_lib) {
    define(def_sim_opt, library, string);
    technology("cmos");
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, ff);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 30;
    slew_lower_threshold_pct_fall : 30;
    slew_upper_threshold_pct_rise : 70;
    slew_upper_threshold_pct_fall : 70;
    default_max_transition : 1500;
    lu_table_template (delay_2x3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("10, 100");
        index_2 ("1, 2, 4");
    }
    lu_table_template (hold_2) {
        variable_1 : related_pin_transition;
        index_1 ("5, 50");
    }
    cell (small_inv) {
        area : 3.75;
        cell_footprint : "inv";
        pg_pin (VDD) {
            pg_type : primary_power;
            voltage_name : VDD;
        }
        pg_pin (VSS) {
            pg_type : primary_ground;
            voltage_name : VSS;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            related_power_pin : VDD;
            related_ground_pin : VSS;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_2x3) {
                    index_1 ("11, 101");
                    index_2 ("1.5, 2.5, 4.5");
                    values ("9.125, 9.25, 9.375", \
                            "9.5, 9.625, 9.75");
                }
                cell_fall (delay_2x3) {
                    values ("8.125, 8.25, 8.375", \
                            "8.5, 8.625, 8.75");
                }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.00437;
        }
    }
    cell ("small_and2") {
        area : 6.25;
        pin (X) {
            direction : output;
            function : "A & B";
            timing () {
                related_pin : "A B";
                timing_sense : positive_unate;
                when : "1";
                cell_fall (delay_2x3) {
                    values ("7.125, 7.25, 7.375", \
                            "7.5, 7.625, 7.75");
                }
            }
        }
        pin (A, B) {
            direction : input;
        }
    }
}
