* Invela crosstalk between outputs
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/loads.inc

* Macro running, sink 0's pin driven, the other outputs on their loads
* Sink 0's own load hangs on a spare node and carries nothing.
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xload supply spare0 isnk1 isnk2 isrc bench_loads
vidd supply vdda 0
rpd pd_src pd 1k
rbyp byp_src byp 2k
cok core_ok 0 20f

* Sink 0's pin: 0.5 to 1.5 V and back with 10 ns edges, inside compliance at every corner
vs0 isnk0 p0 0
vp0 p0 0 dc 0.5 pwl(0 0.5 4u 0.5 4.01u 1.5 7u 1.5 7.01u 0.5)

* Supplies and controls
* The operating point is taken with the bypass closed, where the lines settle in
* microseconds; the bypass opens at 0.2 us as the sequencer's bridge drives it, and its
* trailing switch about 1.5 us later, both well before the first step.
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 0
vbyp byp_src 0 dc {vddd} pwl(0 {vddd} 0.2u {vddd} 0.203u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p0) v(byp) i(vs0) i(v.xload.vs1) i(v.xload.vs2) i(v.xload.vs3)
* Operating point by pseudo-transient, running with the bypass closed
optran 0 0 0 100n 20u 0
* 2 ns steps resolve the 10 ns edges
tran 2n 10u

* Waveforms for the crosstalk script
let pin = v(p0)
let byp = v(byp)
let drive_sink0 = -i(vs0)
let out_sink1 = -i(v.xload.vs1)
let out_sink2 = -i(v.xload.vs2)
let out_source = i(v.xload.vs3)
wrdata crosstalk.dat pin byp drive_sink0 out_sink1 out_sink2 out_source
echo "crosstalk done"
.endc
.end
