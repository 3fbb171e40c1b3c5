kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 105
res = "wcs"

[[spec]]
name = "transimpedance"
figure = "ac.zt_db"
min = 60
unit = "dBOhm"
about = "transimpedance at 10 MHz"

[[spec]]
name = "eye_margin"
figure = "link.margin_mv"
min = 10
unit = "mV"
about = "eye margin, PRBS7"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -30
unit = "dBc"
about = "THD at 100 uA pp"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
samples = 3
statistic = "3sigma"
corners = ["tt", "ss_hot"]
unit = "mV"
about = "offset, |mean| + 3 sigma"

[[spec]]
name = "bias_startup"
figure = "startup.t_start_us"
max = 10
unit = "us"
about = "bias start-up time"

[[spec]]
name = "model_bandwidth"
figure = "model.bw_err_pct"
max = 10
unit = "%"
about = "model bandwidth against the transistors'"
