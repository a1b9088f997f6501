* Invela supply rejection: operating point, bypass closed
* Filled in and run by scripts/psrr_bench.py before benches/psrr.sp
.include @HEADER@
.include @NETLIST@

* Two macros as in the rejection run, bypass held closed
* xdut's pins are held at fixed voltages to ground, as in the noise bench; xld's sinks
* hang on diode loads from VDDA, as in the other benches.
.include @LOADS@
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vt0 isnk0 0 {vdd-0.85}
vt1 isnk1 0 {vdd-0.85}
vt2 isnk2 0 {vdd-0.85}
vt3 isrc 0 0.71
xld vdda vddd 0 pd byp ok_ld l0 l1 l2 l3 invela_core
xldload vdda l0 l1 l2 l3 bench_loads
vsup vdda 0 dc {vdd}
vdig vddd 0 {vddd}
vpd pd 0 0
vbyp byp 0 {vddd}

.options klu=0
.control
set num_threads=1

* Pseudo-transient from zero, as in the noise bench
optran 0 0 0 100n 20u 0
op
print all > nodes.txt
echo "psrr_op done"
.endc
.end
