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

[[spec]]
name = "powerdown_current"
figure = "powerdown.idd_ua"
max = 5
unit = "uA"
about = "vdd current with en low"

[[spec]]
name = "wakeup_fixed"
figure = "wakeup.wake_us"
max = 5
unit = "us"
about = "fixed mode: en high to PRBS7 decided right"

[[spec]]
name = "wakeup_adaptive"
figure = "wakeup_adaptive.wake_us"
max = 20
unit = "us"
about = "adaptive mode: en high to PRBS7 decided right"

[[spec]]
name = "adaptive_extra_power"
figure = "power_adaptive.extra_mw"
max = 0.5
unit = "mW"
corners = ["tt"]
reason = "set at tt"
about = "supply power in adaptive mode over fixed mode"

[[spec]]
name = "adaptive_small_margin"
figure = "adaptive_small.margin_mv"
min = 10
unit = "mV"
about = "adaptive mode, 0 to 24 uA PRBS7, eye margin"

[[spec]]
name = "adaptive_large_margin"
figure = "adaptive_large.margin_mv"
min = 10
unit = "mV"
about = "adaptive mode, 0 to 400 uA PRBS7, eye margin"
