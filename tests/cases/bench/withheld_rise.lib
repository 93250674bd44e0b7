library (ivex_drv4__tt_025C_1v80) {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    cell (ivex_drv4) {
        pin (out0) {
            direction : output;
            timing () {
                related_pin : "in0";
                rise_transition ("ecsm_3x2") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.002, 0.01");
                    values ( \
                        "0.05, 0.15", \
                        "0.10, 0.20", \
                        "0.15, 0.25");
                }
                fall_transition ("ecsm_3x2") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.002, 0.01");
                    values ( \
                        "0.05, 0.15", \
                        "0.10, 0.20", \
                        "0.15, 0.25");
                    ecsm_waveform (0) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("0.5, 0.53125, 0.5625, 0.59375, 0.625, 0.65625, 0.6875, 0.71875, 0.75, 0.78125, 0.8125, 0.84375, 0.875");
                    }
                    ecsm_waveform (1) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("1.5, 1.53125, 1.5625, 1.59375, 1.625, 1.65625, 1.6875, 1.71875, 1.75, 1.78125, 1.8125, 1.84375, 1.875");
                    }
                    ecsm_waveform (2) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("2.5, 2.53125, 2.5625, 2.59375, 2.625, 2.65625, 2.6875, 2.71875, 2.75, 2.78125, 2.8125, 2.84375, 2.875");
                    }
                    ecsm_waveform (3) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("3.5, 3.53125, 3.5625, 3.59375, 3.625, 3.65625, 3.6875, 3.71875, 3.75, 3.78125, 3.8125, 3.84375, 3.875");
                    }
                    ecsm_waveform (4) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("4.5, 4.53125, 4.5625, 4.59375, 4.625, 4.65625, 4.6875, 4.71875, 4.75, 4.78125, 4.8125, 4.84375, 4.875");
                    }
                    ecsm_waveform (5) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("5.5, 5.53125, 5.5625, 5.59375, 5.625, 5.65625, 5.6875, 5.71875, 5.75, 5.78125, 5.8125, 5.84375, 5.875");
                    }
                }
            }
        }
        pin (out1) {
            direction : output;
            timing () {
                related_pin : "in1";
                rise_transition ("ecsm_3x2") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.002, 0.01");
                    values ( \
                        "0.05, 0.15", \
                        "0.10, 0.20", \
                        "0.15, 0.25");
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
                    ecsm_waveform (3) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("4, 4.0625, 4.125, 4.1875, 4.25, 4.3125, 4.375, 4.4375, 4.5, 4.5625, 4.625, 4.6875, 4.75");
                    }
                    ecsm_waveform (4) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("5, 5.0625, 5.125, 5.1875, 5.25, 5.3125, 5.375, 5.4375, 5.5, 5.5625, 5.625, 5.6875, 5.75");
                    }
                    ecsm_waveform (5) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("6, 6.0625, 6.125, 6.1875, 6.25, 6.3125, 6.375, 6.4375, 6.5, 6.5625, 6.625, 6.6875, 6.75");
                    }
                }
                fall_transition ("ecsm_3x2") {
                    index_1 ("0.01, 0.05, 0.2");
                    index_2 ("0.002, 0.01");
                    values ( \
                        "0.05, 0.15", \
                        "0.10, 0.20", \
                        "0.15, 0.25");
                    ecsm_waveform (0) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("0.5, 0.53125, 0.5625, 0.59375, 0.625, 0.65625, 0.6875, 0.71875, 0.75, 0.78125, 0.8125, 0.84375, 0.875");
                    }
                    ecsm_waveform (1) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("1.5, 1.53125, 1.5625, 1.59375, 1.625, 1.65625, 1.6875, 1.71875, 1.75, 1.78125, 1.8125, 1.84375, 1.875");
                    }
                    ecsm_waveform (2) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("2.5, 2.53125, 2.5625, 2.59375, 2.625, 2.65625, 2.6875, 2.71875, 2.75, 2.78125, 2.8125, 2.84375, 2.875");
                    }
                    ecsm_waveform (3) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("3.5, 3.53125, 3.5625, 3.59375, 3.625, 3.65625, 3.6875, 3.71875, 3.75, 3.78125, 3.8125, 3.84375, 3.875");
                    }
                    ecsm_waveform (4) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("4.5, 4.53125, 4.5625, 4.59375, 4.625, 4.65625, 4.6875, 4.71875, 4.75, 4.78125, 4.8125, 4.84375, 4.875");
                    }
                    ecsm_waveform (5) {
                        index_1 ("0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99");
                        values ("5.5, 5.53125, 5.5625, 5.59375, 5.625, 5.65625, 5.6875, 5.71875, 5.75, 5.78125, 5.8125, 5.84375, 5.875");
                    }
                }
            }
        }
    }
}
