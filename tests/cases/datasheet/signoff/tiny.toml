include = "signoff/tiny.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "model"
cell = ["autia_core"]
command = "python3 -m autia.model"

[[spec]]
name = "bandwidth_pad"
figure = "ac.bw_mhz"
min = 250
unit = "MHz"
at = {cpad = "0.75p"}
about = "bandwidth with 0.75 pF on iin"

[[spec]]
name = "output_common_mode_low"
figure = "ac.vcm_v"
min = 1.0
unit = "V"
about = "output common mode"

[[spec]]
name = "output_common_mode_high"
figure = "ac.vcm_v"
max = 2.0
unit = "V"
about = "output common mode"
