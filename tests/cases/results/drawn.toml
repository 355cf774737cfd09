# a configuration with a drawn cell and a command bench (written for the results-table tests)
include = "results/limits.toml"

[[cell]]
name = "amp"
layout = "build/gds/amp.gds"

[[bench]]
name = "fit"
command = "python3 -m fit"

[[spec]]
name = "agree"
figure = "fit.error_pct"
max = 25
unit = "%"

[[bench]]
name = "ac"
deck = "results/ac.sp"

[[bench]]
name = "tran"
deck = "results/tran.sp"
