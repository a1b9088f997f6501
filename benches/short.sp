* Invela with one load shorted
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/loads.inc

* Two macros on their loads, each with its own supply sense
* xa's sink 0 pin is shorted to 0 V at 3 us; xb's source pin to VDDA at 3 us.
xa vdda_a vddd 0 pd byp ok_a a0 a1 a2 a3 invela_core
xaload supply a0 a1 a2 a3 bench_loads
vidd_a supply vdda_a 0
xb vdda_b vddd 0 pd byp ok_b b0 b1 b2 b3 invela_core
xbload supply b0 b1 b2 b3 bench_loads
vidd_b supply vdda_b 0
rpd pd_src pd 1k
rbyp byp_src byp 2k
cok_a ok_a 0 20f
cok_b ok_b 0 20f

* Shorts: a conductance that rises from 0 to 1 S in 10 ns
* The source's short returns to the supply node ahead of the sense, so that vidd_b
* carries the macro's own current only; the sink's load then drains into the short.
vshort short 0 dc 0 pwl(0 0 3u 0 3.01u 1)
bshort_a a0 0 i = v(a0) * v(short)
bshort_b b3 supply i = (v(b3) - v(supply)) * v(short)

* Supplies and controls
* The operating point is taken with the bypass closed; it opens at 0.2 us, its trailing
* switch about 1.5 us later, before the shorts. A short moves the filtered lines by
* charge that R_f C_f would take a millisecond to return, so the bypass closes again at
* 6 us and the record's last microsecond gives the settled change.
vsup supply 0 {vdd}
vdig vddd 0 {vddd}
vpd pd_src 0 0
vbyp byp_src 0 dc {vddd} pwl(0 {vddd} 0.2u {vddd} 0.203u 0 6u 0 6.003u {vddd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(byp) v(short) v(a0) v(b3) v(supply) i(vidd_a) i(vidd_b) i(v.xaload.vs1) i(v.xaload.vs2) i(v.xaload.vs3)
+ i(v.xbload.vs0) i(v.xbload.vs1) i(v.xbload.vs2)
* Operating point by pseudo-transient, running with the bypass closed
optran 0 0 0 100n 20u 0
tran 5n 10u

* Waveforms for the short script
let byp = v(byp)
let short = v(short)
let pin_a_sink0 = v(a0)
let pin_b_source = v(b3)
let vdda = v(supply)
let idd_a = i(vidd_a)
let idd_b = i(vidd_b)
let out_a_sink1 = -i(v.xaload.vs1)
let out_a_sink2 = -i(v.xaload.vs2)
let out_a_source = i(v.xaload.vs3)
let out_b_sink0 = -i(v.xbload.vs0)
let out_b_sink1 = -i(v.xbload.vs1)
let out_b_sink2 = -i(v.xbload.vs2)
wrdata short.dat byp short pin_a_sink0 pin_b_source vdda idd_a idd_b out_a_sink1 out_a_sink2 out_a_source out_b_sink0 out_b_sink1 out_b_sink2
echo "short done"
.endc
.end
