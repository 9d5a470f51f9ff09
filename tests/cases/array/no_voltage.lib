/* small.lib without nom_voltage, for tests/array.test */
library (small) {
    nom_temperature : 30;
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    cell ("scsparefab__inv_2") {
        leakage_power () {
            when : "!A";
            value : 0.002;
        }
        leakage_power () {
            when : "A";
            value : 0.004;
        }
        pin ("A") {
            direction : input;
            capacitance : 0.005;
        }
    }
    cell ("scsparefab__nand2_1") {
        leakage_power () {
            when : "A&B";
            value : 0.006;
        }
        leakage_power () {
            when : "!A&!B";
            value : 0.002;
        }
    }
    cell ("scsparefab__aoi21_1") {
        leakage_power () {
            when : "A1&A2&B1";
            value : 0.002;
        }
    }
}
