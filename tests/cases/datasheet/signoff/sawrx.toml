include = "signoff/sawrx.limits.toml"

[[spec]]
name = "vref_kick"
about = "VREF kick at the receiver pin"
figure = "vrefkick.kick_mv"
max = 5
unit = "mV"
