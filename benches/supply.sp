* Invela output change over supply
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/fixture.inc

* Supply and controls
* The bench sweeps its own supply, so the corner's vdd is not used for VDDA
vsup supply 0 1.8
vdig vddd 0 {vddd}
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 0.5u {vddd} 0.6u 0)
vbyp byp_src 0 {vddd}

.control
set num_threads=1
optran 0 0 0 100n 20u 0
foreach supply 1.62 1.8 1.98
  alter vsup dc=$supply
  tran 20n 10u
  meas tran a0 avg i(v.xload.vs0) from=9u to=10u
  meas tran a1 avg i(v.xload.vs1) from=9u to=10u
  meas tran a2 avg i(v.xload.vs2) from=9u to=10u
  meas tran a3 avg i(v.xload.vs3) from=9u to=10u
  let outs = vector(4)
  let outs[0] = -a0
  let outs[1] = -a1
  let outs[2] = -a2
  let outs[3] = a3
end

* Largest change between 1.62 and 1.98 V, relative to 1.8 V
* Runs land in plots tran1 to tran3 in supply order
let di_pct = vecmax(abs(tran3.outs - tran1.outs) / tran2.outs) * 100
print di_pct
.endc
.end
