kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "gm_supply"
about = "Input-pair gm spread, extracted pair"
figure = "gm.gm_spread_pct"
max = 5
unit = "%"
