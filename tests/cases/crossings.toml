# Crossings outside the locked corners
# Slow transistors with low-resistance poly, fast with high-resistance poly, fast and
# cold, and the skewed processes at both temperature ends, each at both supply
# pairings: VDDA low with VDDD high (lo), and VDDA high with VDDD low (hi).
include = "signoff/invela.toml"

[[corner]]
name = "ss_cold_lowres_lo"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.98}

[[corner]]
name = "ss_cold_lowres_hi"
process = "ss"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.62}

[[corner]]
name = "ss_hot_lowres_lo"
process = "ss"
vdd = 1.62
temp = 105
res = "low"
cap = "low"
params = {vddd = 1.98}

[[corner]]
name = "ss_hot_lowres_hi"
process = "ss"
vdd = 1.98
temp = 105
res = "low"
cap = "low"
params = {vddd = 1.62}

[[corner]]
name = "ff_hot_highres_lo"
process = "ff"
vdd = 1.62
temp = 105
res = "high"
cap = "high"
params = {vddd = 1.98}

[[corner]]
name = "ff_hot_highres_hi"
process = "ff"
vdd = 1.98
temp = 105
res = "high"
cap = "high"
params = {vddd = 1.62}

[[corner]]
name = "ff_cold_lo"
process = "ff"
vdd = 1.62
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.98}

[[corner]]
name = "ff_cold_hi"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {vddd = 1.62}

[[corner]]
name = "sf_cold_lo"
process = "sf"
vdd = 1.62
temp = -40
params = {vddd = 1.98}

[[corner]]
name = "sf_cold_hi"
process = "sf"
vdd = 1.98
temp = -40
params = {vddd = 1.62}

[[corner]]
name = "sf_hot_lo"
process = "sf"
vdd = 1.62
temp = 105
params = {vddd = 1.98}

[[corner]]
name = "sf_hot_hi"
process = "sf"
vdd = 1.98
temp = 105
params = {vddd = 1.62}

[[corner]]
name = "fs_cold_lo"
process = "fs"
vdd = 1.62
temp = -40
params = {vddd = 1.98}

[[corner]]
name = "fs_cold_hi"
process = "fs"
vdd = 1.98
temp = -40
params = {vddd = 1.62}

[[corner]]
name = "fs_hot_lo"
process = "fs"
vdd = 1.62
temp = 105
params = {vddd = 1.98}

[[corner]]
name = "fs_hot_hi"
process = "fs"
vdd = 1.98
temp = 105
params = {vddd = 1.62}
