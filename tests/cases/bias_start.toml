# The reference start-up bench alone at typical, with xo_bias read from $bias
kind = "models"
kit = "sky130"

[models]
no_liberty = "a bench of the reference alone, run by the tests"

[vars]
bias = "design/xo_bias.spice"

[spice]
init = ["set num_threads=1"]

[library]
cells = ["xo_bias", "xo_amp", "xo_alc"]
schematic = "design/{cell}.spice"

[[cell]]
name = "xo_bias"
schematic = "$bias"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "bias_start"
deck = "bench/bias_start.sp"

[[spec]]
name = "bias_startup"
figure = "bias_start.start_us"
max = 5
unit = "us"
about = "Reference start-up after enable, from zero (schematic)"
cell = "xo_bias"
