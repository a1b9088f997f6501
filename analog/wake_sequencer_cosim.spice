* Wake sequencer co-simulation

.subckt wake_sequencer VDDD VSS clk rst_n pd core_ok byp ready

* Sense the inputs
* Both thresholds sit at vddd/2, so a slow edge never reaches the RTL as an
* unknown level.
ain [%vd(clk VSS) %vd(rst_n VSS) %vd(pd VSS) %vd(core_ok VSS)]
+ [clk_d rst_n_d pd_d core_ok_d] wake_sequencer_in
.model wake_sequencer_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* Run the RTL in Icarus
* ngspice lowercases sim_args, so the project's path must have no capitals.
* Icarus runs once for each ngspice session, and its outputs read 0 V in the
* operating point, so give a deck a single transient starting in power-down.
acore [clk_d rst_n_d pd_d core_ok_d] [byp_d ready_d] wake_sequencer_rtl
.model wake_sequencer_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/wake_sequencer.vvp"]

* Drive the outputs at the logic supply
aout [byp_d ready_d] [byp_drive ready_drive] wake_sequencer_out
.model wake_sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=3n t_fall=3n

* Add the driver's output resistance
rbyp byp_drive byp 2k
rready ready_drive ready 2k

.ends wake_sequencer
