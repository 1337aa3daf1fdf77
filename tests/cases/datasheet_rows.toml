[[spec]]
name = "gain_max"
about = "Gain at 0.2 V control, 1 MHz"
figure = "ac.gain_max_db"

[[spec]]
name = "model_high"
about = "Model gain error where gain is above -10 dB"
figure = "model.err_high_db"

[[spec]]
name = "logic_bench"
about = "Sequencer bench failures against its model"
figure = "seq_bench.failures"

[[spec]]
name = "agc_attack"
about = "Time from the 30 to 200 mVpp step until the output stays within 2.5 dB of the target"
figure = "agc.attack_us"

[[spec]]
name = "agc_trip_high"
about = "Trip amplitude of the high comparator"
figure = "agc_det.trip_high_db"
