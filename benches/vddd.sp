* Invela with VDDD absent
.include $ROOT/analog/invela_core.spice
.include $ROOT/benches/loads.inc

* xa runs with both supplies and loses VDDD at 3 us; xb gets VDDA at 0.5 to 1.5 us and
* never VDDD. The logic inputs come from VDDD's side, so they sit at 0 V without it:
* pd low, and byp low as the sequencer held it once open.
xa vdda_a vddd_a 0 pd_a byp_a ok_a a0 a1 a2 a3 invela_core
xaload supply a0 a1 a2 a3 bench_loads
vidd_a supply vdda_a 0
rpd_a pd_src_a pd_a 1k
rbyp_a byp_src_a byp_a 2k
cok_a ok_a 0 20f
xb vdda_b vddd_b 0 pd_b byp_b ok_b b0 b1 b2 b3 invela_core
xbload supply_b b0 b1 b2 b3 bench_loads
vidd_b supply_b vdda_b 0
rpd_b pd_b 0 1k
rbyp_b byp_b 0 2k
cok_b ok_b 0 20f

* Supplies
* xa's operating point has its bypass closed; it opens at 0.2 us, before VDDD falls.
vsup supply 0 {vdd}
vdig_a vddd_src vddd_a 0
vddd_a vddd_src 0 dc {vddd} pwl(0 {vddd} 3u {vddd} 3.1u 0)
vpd_a pd_src_a 0 0
vbyp_a byp_src_a 0 dc {vddd} pwl(0 {vddd} 0.2u {vddd} 0.203u 0)
vsup_b supply_b 0 dc 0 pwl(0 0 0.5u 0 1.5u {vdd})
vdig_b vddd_b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddd_a) v(supply_b) i(vidd_a) i(vdig_a) i(vidd_b) i(vdig_b)
+ v(ok_a) v(xa.ok_a) v(xa.pd_a) v(xa.byp_a) v(xa.en) v(xa.vgn) v(xa.vgn_ref) v(xa.vgp) v(xa.vgp_ref)
+ v(ok_b) v(xb.ok_a) v(xb.pd_a) v(xb.byp_a) v(xb.en) v(xb.vgn) v(xb.vgn_ref) v(xb.vgp) v(xb.vgp_ref)
+ i(v.xaload.vs0) i(v.xaload.vs1) i(v.xaload.vs2) i(v.xaload.vs3)
+ i(v.xbload.vs0) i(v.xbload.vs1) i(v.xbload.vs2) i(v.xbload.vs3)
* Operating point by pseudo-transient
optran 0 0 0 100n 20u 0
tran 5n 12u

* Waveforms for the VDDD script: each macro's supplies, state and outputs
let vddd_a = v(vddd_a)
let vdda_b = v(supply_b)
let idda_a = i(vidd_a)
let iddd_a = i(vdig_a)
let idda_b = i(vidd_b)
let iddd_b = i(vdig_b)
let core_ok_a = v(ok_a)
let ok_vdda_a = v(xa.ok_a)
let pd_filt_a = v(xa.pd_a)
let byp_filt_a = v(xa.byp_a)
let en_a = v(xa.en)
let line_n_a = v(xa.vgn) - v(xa.vgn_ref)
let line_p_a = v(xa.vgp) - v(xa.vgp_ref)
let core_ok_b = v(ok_b)
let ok_vdda_b = v(xb.ok_a)
let pd_filt_b = v(xb.pd_a)
let byp_filt_b = v(xb.byp_a)
let en_b = v(xb.en)
let line_n_b = v(xb.vgn) - v(xb.vgn_ref)
let line_p_b = v(xb.vgp) - v(xb.vgp_ref)
let out_a_sink0 = -i(v.xaload.vs0)
let out_a_sink1 = -i(v.xaload.vs1)
let out_a_sink2 = -i(v.xaload.vs2)
let out_a_source = i(v.xaload.vs3)
let out_b_sink0 = -i(v.xbload.vs0)
let out_b_sink1 = -i(v.xbload.vs1)
let out_b_sink2 = -i(v.xbload.vs2)
let out_b_source = i(v.xbload.vs3)
wrdata vddd.dat vddd_a vdda_b idda_a iddd_a idda_b iddd_b
+ core_ok_a ok_vdda_a pd_filt_a byp_filt_a en_a line_n_a line_p_a
+ core_ok_b ok_vdda_b pd_filt_b byp_filt_b en_b line_n_b line_p_b
+ out_a_sink0 out_a_sink1 out_a_sink2 out_a_source out_b_sink0 out_b_sink1 out_b_sink2 out_b_source
echo "vddd done"
.endc
.end
