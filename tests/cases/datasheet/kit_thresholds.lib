/* kit.lib with rise transitions from 10 % */
library (kit) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    lu_table_template ("del") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        area : 3.7536;
        cell_leakage_power : 0.004;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                cell_fall ("del") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                cell_rise ("del") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
                fall_transition ("del") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.04, 0.04", "0.04, 0.04");
                }
                rise_transition ("del") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.3");
                    values ("0.08, 0.08", "0.08, 0.08");
                }
            }
        }
    }
}
