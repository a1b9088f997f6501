# Robustness benches outside CI
# Supply rejection, crosstalk, a shorted load, VDDD absent and the bypass kicks on the
# extracted core; make robustness runs them at their corners and writes the datasheet's
# section. No row reads them.
include = "signoff/invela.toml"

[[bench]]
name = "kicks"
deck = "benches/kicks.sp"
post = "python3 scripts/kicks.py"
minutes = 60

[[bench]]
name = "crosstalk"
deck = "benches/crosstalk.sp"
post = "python3 scripts/crosstalk.py"
minutes = 30

[[bench]]
name = "short"
deck = "benches/short.sp"
post = "python3 scripts/short_load.py"
minutes = 30

[[bench]]
name = "vddd"
deck = "benches/vddd.sp"
post = "python3 scripts/vddd_absent.py"
minutes = 30

# Two runs, as in the noise bench: the bypass-closed operating point, then .ac from it
# with the bypass open
[[bench]]
name = "psrr"
command = "python3 scripts/psrr_bench.py"
cell = ["invela_core"]
minutes = 20
