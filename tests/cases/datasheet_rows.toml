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
