library (cases) {
    leakage_power_unit : "1nW";
    cell ("low_first") {
        leakage_power () {
            when : "!A";
            value : 0.002;
        }
        leakage_power () {
            when : "A";
            value : 0.005;
        }
    }
    cell ("high_first") {
        leakage_power () {
            when : "A";
            value : 0.002;
        }
        leakage_power () {
            when : "!A";
            value : 0.005;
        }
    }
    cell ("low_least") {
        leakage_power () {
            when : "A";
            value : 0.005;
        }
        leakage_power () {
            when : "!A";
            value : 0.002;
        }
    }
    cell ("close") {
        leakage_power () {
            when : "!A";
            value : 0.0020001;
        }
        leakage_power () {
            when : "A";
            value : 0.002;
        }
    }
    cell ("equal") {
        leakage_power () {
            when : "!A";
            value : 0.002;
        }
        leakage_power () {
            when : "A";
            value : 0.002;
        }
    }
    cell ("three_of_four") {
        leakage_power () {
            when : "!A&!B";
            value : 0.002;
        }
        leakage_power () {
            when : "!A&B";
            value : 0.003;
        }
        leakage_power () {
            when : "A&B";
            value : 0.004;
        }
    }
    cell ("no_value") {
        leakage_power () {
            when : "!A";
        }
        leakage_power () {
            when : "A";
            value : 0.005;
        }
    }
    cell ("garbled_when") {
        leakage_power () {
            when : "!A|B";
            value : 0.002;
        }
        leakage_power () {
            when : "A";
            value : 0.005;
        }
    }
    cell ("no_states") {
        area : 1;
    }
}
