* Invela output kicks at the bypass transitions
.include $ROOT/analog/invela_core.spice
.include $ROOT/analog/wake_sequencer_cosim.spice
.include $ROOT/benches/loads.inc

* Macro and sequencer, wired as the top level
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xseq vddd 0 clk rst_n pd core_ok byp ready wake_sequencer
xload supply isnk0 isnk1 isnk2 isrc bench_loads
cready ready 0 20f

* Supplies
vsup supply 0 {vdd}
vidd supply vdda 0
vddd vddd 0 {vddd}

* Logic inputs through 1 kOhm
* pd releases at 2 us, so the bypass opens about 12.3 us (13.3 us at ss_cold); rst_n falls
* at 18 us for 3 us, which closes the bypass at once, and the count reopens it about
* 31.3 us. The record ends over 4 us later, past the trailing switch of each transition.
vpd pd_src 0 dc {vddd} pwl(0 {vddd} 2u {vddd} 2.1u 0)
rpd pd_src pd 1k
vrst rst_src 0 dc {vddd} pwl(0 {vddd} 18u {vddd} 18.01u 0 21u 0 21.01u {vddd})
rrst rst_src rst_n 1k
vclk clk_src 0 pulse(0 {vddd} 0.25u 10n 10n 490n 1u)
rclk clk_src clk 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(byp) v(rst_n) i(v.xload.vs0) i(v.xload.vs1) i(v.xload.vs2) i(v.xload.vs3)
* Operating point by pseudo-transient, in power-down
optran 0 0 0 100n 20u 0
* 2 ns steps resolve the kicks, which last tens of nanoseconds
tran 2n 37u

* Waveforms for the kick script
let pd = v(pd)
let byp = v(byp)
let rst_n = v(rst_n)
let out_sink0 = -i(v.xload.vs0)
let out_sink1 = -i(v.xload.vs1)
let out_sink2 = -i(v.xload.vs2)
let out_source = i(v.xload.vs3)
wrdata kicks.dat pd byp rst_n out_sink0 out_sink1 out_sink2 out_source
echo "kicks done"
.endc
.end
