* Invela output noise: operating point, bypass closed
* Filled in and run by scripts/noise_bench.py before benches/noise.sp
.include @HEADER@
.include @NETLIST@

* Macro as in the noise run, bypass held closed
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
vsup vdda 0 dc {vdd}
vdig vddd 0 {vddd}
vpd pd 0 0
vbyp byp 0 {vddd}
vt0 isnk0 0 {vdd-0.85}
vt1 isnk1 0 {vdd-0.85}
vt2 isnk2 0 {vdd-0.85}
vt3 isrc 0 0.71

.options klu=0
.control
set num_threads=1

* Pseudo-transient from zero: with the bypass closed the lines settle in
* microseconds. No DC current flows in R_f, so each node but the bypass drivers'
* holds its value when the bypass opens, and the noise run starts from here.
optran 0 0 0 100n 20u 0
op
print all > nodes.txt
echo "noise_op done"
.endc
.end
