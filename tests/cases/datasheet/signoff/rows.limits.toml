# Datasheet table test limits
kind = "models"

[[corner]]
name = "tt"
vdd = 1.8

[[spec]]
name = "gain"
figure = "loop.gain"
min = 3
about = "loop gain"

[[spec]]
name = "gain_mismatch"
figure = "loop.gain"
min = 3
samples = 3
about = "loop gain in every sample"

[[spec]]
name = "noise"
figure = "model.noise_dbc"
max = -115
unit = "dBc/Hz"
about = "phase noise"
stretch = true
