# Small limits file for the datasheet table tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "gain"
figure = "ac.gain_dbohm"
min = 70
unit = "dBohm"
about = "Gain at 10 MHz"

[[spec]]
name = "noise"
figure = "noise.in_rms_ua"
max = 0.2
unit = "uA"
about = "Input noise"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_dbohm"
min = 70
unit = "dBohm"
samples = 3
about = "Gain, every mismatch sample"

[[spec]]
name = "eye"
figure = "eye.eye_h_ui"
min = 0.6
unit = "UI"
at = {ipp = [1e-5, 2e-4]}
about = "Eye opening"

[[spec]]
name = "model_bw"
figure = "model.bw_error_pct"
max = 15
unit = "%"
about = "|model bandwidth / transistor bandwidth - 1|"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
about = "Sequencer bench"
