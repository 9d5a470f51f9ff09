/* good.lib with a second input B in the function of Y and a timing group from A alone */
library (good) {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template (t) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell (scsparefab__inv_2) {
        area : 5.0048;
        cell_leakage_power : 0.002;
        leakage_power () {
            when : "!A";
            value : 0.001;
        }
        leakage_power () {
            when : "A";
            value : 0.003;
        }
        pg_pin (VPWR) {
            pg_type : primary_power;
        }
        pg_pin (VGND) {
            pg_type : primary_ground;
        }
        pg_pin (VPB) {
            pg_type : nwell;
        }
        pg_pin (VNB) {
            pg_type : pwell;
        }
        pin (A) {
            direction : input;
            capacitance : 0.004;
        }
        pin (B) {
            direction : input;
            capacitance : 0.004;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise (t) {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.009");
                    values ("0.1, 0.3", "0.4, 0.9");
                }
                rise_transition (t) {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.009");
                    values ("0.03, 0.06", "0.09, 0.15");
                }
                cell_fall (t) {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.009");
                    values ("0.02, 0.04", "0.05, 0.11");
                }
                fall_transition (t) {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.001, 0.009");
                    values ("0.01, 0.02", "0.04, 0.07");
                }
            }
        }
    }
}
