# Compliance at the passives-against-transistors crossing
# Slow transistors with low-resistance poly, hot and at the low supply, draw the most
# output current; the locked corners pair ss only with high-resistance poly.
include = "signoff/invela.toml"

[[corner]]
name = "ss_hot_lowres"
process = "ss"
vdd = 1.62
temp = 105
res = "low"
cap = "low"
params = {vddd = 1.98}
