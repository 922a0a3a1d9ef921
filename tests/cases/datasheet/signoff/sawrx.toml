include = "signoff/sawrx.limits.toml"

[[spec]]
name = "vref_kick"
about = "VREF kick at the receiver pin"
figure = "vrefkick.kick_mv"
max = 5
unit = "mV"

[[spec]]
name = "vref_leakage"
about = "DC current into the VREF pin in either mode"
figure = "capacitance.vref_leak_ua"
max = 1
unit = "uA"
