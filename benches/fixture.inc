* Macro with its inputs and loads
* Benches drive supply, vddd, pd_src and byp_src. The sequencer's bridge is modelled by byp's 2 kOhm.
.include $ROOT/benches/loads.inc
xdut vdda vddd 0 pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xload supply isnk0 isnk1 isnk2 isrc bench_loads
vidd supply vdda 0
rpd pd_src pd 1k
rbyp byp_src byp 2k
cok core_ok 0 20f
