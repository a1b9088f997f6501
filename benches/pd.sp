* Invela power-down current
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Supply and controls: power-down held, bypass closed as the sequencer holds it
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 {vddd}
vbyp byp_src 0 {vddd}

.control
set num_threads=1
optran 0 0 0 100n 20u 0
tran 50n 10u
meas tran idd avg i(vidd) from=5u to=10u
let idda_na = idd * 1e9
print idda_na
.endc
.end
