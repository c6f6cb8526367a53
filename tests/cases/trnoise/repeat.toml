kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["krail_noise_load"]
layout = "tests/cases/trnoise/{cell}.gds"
schematic = "tests/cases/trnoise/{cell}.spice"

[[cell]]
name = "krail_noise_load"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.0
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[bench]]
name = "repeat"
deck = "tests/cases/trnoise/repeat.sp"

[[spec]]
name = "white_rms"
figure = "repeat.white_rms"
max = 1
unit = "V"
about = "rms of the trnoise source, printed to compare two runs"

[[spec]]
name = "step_rms"
figure = "repeat.step_rms"
max = 1
unit = "V"
about = "rms of the trrandom source, printed to compare two runs"
