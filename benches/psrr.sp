* Invela supply rejection
* Filled in and run by scripts/psrr_bench.py after benches/psrr_op.sp
.include @HEADER@
.include @NETLIST@
.include @LOADS@

* Every node of both macros starts at its value with the bypass closed, as in the
* noise bench: Newton from zero misses this core's operating point.
.include nodeset_dut.inc
.include nodeset_ld.inc

* Pins held: each output's current through a 0 V sense to a fixed voltage
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vs0 isnk0 t0 0
vs1 isnk1 t1 0
vs2 isnk2 t2 0
vs3 isrc t3 0
vt0 t0 0 {vdd-0.85}
vt1 t1 0 {vdd-0.85}
vt2 t2 0 {vdd-0.85}
vt3 t3 0 0.71

* Loads on VDDA: the sinks' diode loads follow the supply
xld vdda vddd 0 pd byp ok_ld l0 l1 l2 l3 invela_core
xldload vdda l0 l1 l2 l3 bench_loads

* Supply with 1 V of ripple, macros running with the bypass open
vsup vdda 0 dc {vdd} ac 1
vdig vddd 0 {vddd}
vpd pd 0 0
vbyp byp 0 0

.options klu=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point from the bypass-closed one, lines checked
op
let line_n_err_v = abs(v(xdut.vgn) - v(xdut.vgn_ref))
let line_p_err_v = abs(v(xdut.vgp) - v(xdut.vgp_ref))
let ld_line_n_err_v = abs(v(xld.vgn) - v(xld.vgn_ref))
let ld_line_p_err_v = abs(v(xld.vgp) - v(xld.vgp_ref))
print line_n_err_v line_p_err_v ld_line_n_err_v ld_line_p_err_v
let dc_held_sink0 = -i(vs0)
let dc_held_sink1 = -i(vs1)
let dc_held_sink2 = -i(vs2)
let dc_held_source = i(vs3)
let dc_loaded_sink0 = -i(v.xldload.vs0)
let dc_loaded_sink1 = -i(v.xldload.vs1)
let dc_loaded_sink2 = -i(v.xldload.vs2)
let dc_loaded_source = i(v.xldload.vs3)
print dc_held_sink0 dc_held_sink1 dc_held_sink2 dc_held_source
print dc_loaded_sink0 dc_loaded_sink1 dc_loaded_sink2 dc_loaded_source

* Each output's current per volt of VDDA, 10 Hz to 10 MHz
ac dec 10 10 10meg
let out_held_sink0 = -i(vs0)
let out_held_sink1 = -i(vs1)
let out_held_sink2 = -i(vs2)
let out_held_source = i(vs3)
let out_loaded_sink0 = -i(v.xldload.vs0)
let out_loaded_sink1 = -i(v.xldload.vs1)
let out_loaded_sink2 = -i(v.xldload.vs2)
let out_loaded_source = i(v.xldload.vs3)
let re_held_sink0 = real(out_held_sink0)
let im_held_sink0 = imag(out_held_sink0)
let re_held_sink1 = real(out_held_sink1)
let im_held_sink1 = imag(out_held_sink1)
let re_held_sink2 = real(out_held_sink2)
let im_held_sink2 = imag(out_held_sink2)
let re_held_source = real(out_held_source)
let im_held_source = imag(out_held_source)
let re_loaded_sink0 = real(out_loaded_sink0)
let im_loaded_sink0 = imag(out_loaded_sink0)
let re_loaded_sink1 = real(out_loaded_sink1)
let im_loaded_sink1 = imag(out_loaded_sink1)
let re_loaded_sink2 = real(out_loaded_sink2)
let im_loaded_sink2 = imag(out_loaded_sink2)
let re_loaded_source = real(out_loaded_source)
let im_loaded_source = imag(out_loaded_source)
wrdata psrr.dat re_held_sink0 im_held_sink0 re_held_sink1 im_held_sink1
+ re_held_sink2 im_held_sink2 re_held_source im_held_source
+ re_loaded_sink0 im_loaded_sink0 re_loaded_sink1 im_loaded_sink1
+ re_loaded_sink2 im_loaded_sink2 re_loaded_source im_loaded_source
echo "psrr done"
.endc
.end
