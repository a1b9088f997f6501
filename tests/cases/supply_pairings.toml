# Supply crossings at the other pairing
# The locked corners pair a low VDDA with a high VDDD only on slow transistors, and a high
# VDDA with a low VDDD only on fast ones. These swap the pairing at the same process,
# temperature and poly, for the level shifters' leakage and their drive.
include = "signoff/invela.toml"

[[corner]]
name = "ff_hot_swapped"
process = "ff"
vdd = 1.62
temp = 105
res = "low"
cap = "low"
params = {vddd = 1.98}

[[corner]]
name = "ss_cold_swapped"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"
params = {vddd = 1.62}
