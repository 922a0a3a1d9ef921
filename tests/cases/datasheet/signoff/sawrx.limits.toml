kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
params = {vddio = 3.0}

[[spec]]
name = "tpd"
about = "Propagation delay, worse edge"
figure = "tpd.tpd_ns"
max = 1.5
unit = "ns"
at = {vref = [0.8, 1.25], temp = [-40, 105]}

[[spec]]
name = "dcd"
about = "Duty-cycle distortion | 400 Mb/s"
figure = "dcd.dcd_pct"
max = 10
unit = "% UI"
at = {vref = [0.8, 1.25]}

[[spec]]
name = "dcd_800"
about = "Duty-cycle distortion, 800 Mb/s"
figure = "dcd800.dcd_pct"
max = 10
unit = "% UI"
corners = ["tt"]
stretch = true

[[spec]]
name = "model_tpd"
about = "Model against transistors, delay"
figure = "model.tpd_error_pct"
max = 15
unit = "%"
