library (ecsm_test) {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    cell (drv) {
        pin (Y) {
            direction : output;
            timing () {
                related_pin : "A";
                rise_transition ("ecsm_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.002, 0.02");
                    values ( \
                        "0.05, 0.15", \
                        "0.10, 0.20");
                }
            }
        }
    }
}
