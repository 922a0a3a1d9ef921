kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
vdd = 1.2
temp = 25

[[spec]]
name = "startup"
about = "Reference current after start-up, extracted bias"
figure = "startup.iref_ua"
min = 1
unit = "uA"
at = {ramp = [1e-8, 1e-5]}
