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
                    ecsm_waveform (0) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("1, 1.0625, 1.125, 1.1875, 1.25, 1.3125, 1.375, 1.4375, 1.5, 1.5625, 1.625, 1.6875, 1.75");
                    }
                    ecsm_waveform (1) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("2, 2.0625, 2.125, 2.1875, 2.25, 2.3125, 2.375, 2.4375, 2.5, 2.5625, 2.625, 2.6875, 2.75");
                    }
                    ecsm_waveform (2) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("3, 3.0625, 3.125, 3.1875, 3.25, 3.3125, 3.375, 3.4375, 3.5, 3.5625, 3.625, 3.6875, 3.75");
                    }
                    ecsm_waveform (4) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("4, 4.0625, 4.125, 4.1875, 4.25, 4.3125, 4.375, 4.4375, 4.5, 4.5625, 4.625, 4.6875, 4.75");
                    }
                }
            }
        }
    }
}
