* Invela output noise
* Filled in and run by scripts/noise_bench.py after benches/noise_op.sp
.include @HEADER@
.include @NETLIST@

* Every node starts at its value with the bypass closed. From zero, Newton and gmin
* stepping drive the res_xhigh_po B sources out of range for sqrt, and a 10 ms
* pseudo-transient with the bypass open stopped at its start at some corners.
.include nodeset.inc

* Macro in operation, bypass open
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vsup vdda 0 dc {vdd} ac 0
vdig vddd 0 {vddd}
vpd pd 0 0
vbyp byp 0 0

* Short-circuit outputs at the loads' operating voltages
* A fixed source stands in for each load, so its own noise is not counted. A unity
* transresistance reads each output's current noise as a voltage.
vs0 isnk0 t0 0
vs1 isnk1 t1 0
vs2 isnk2 t2 0
vs3 isrc t3 0
vt0 t0 0 {vdd-0.85}
vt1 t1 0 {vdd-0.85}
vt2 t2 0 {vdd-0.85}
vt3 t3 0 0.71
h0 n0 0 vs0 1
h1 n1 0 vs1 1
h2 n2 0 vs2 1
h3 n3 0 vs3 1

.options klu=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point from the bypass-closed one, lines checked
op
let line_n_err_v = abs(v(xdut.vgn) - v(xdut.vgn_ref))
let line_p_err_v = abs(v(xdut.vgp) - v(xdut.vgp_ref))
print line_n_err_v line_p_err_v

* Each output's spectrum, 1 Hz to 1 MHz
noise v(n0) vsup dec 10 1 1meg
setplot previous
wrdata macro_sink0.dat onoise_spectrum
noise v(n1) vsup dec 10 1 1meg
setplot previous
wrdata macro_sink1.dat onoise_spectrum
noise v(n2) vsup dec 10 1 1meg
setplot previous
wrdata macro_sink2.dat onoise_spectrum
noise v(n3) vsup dec 10 1 1meg
setplot previous
wrdata macro_source.dat onoise_spectrum
echo "noise done"
.endc
.end
