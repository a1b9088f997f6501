* Three wake sequencers co-simulated as one

* Each sequencer's inputs and outputs are bridged and driven as in the
* wake_sequencer subcircuit (analog/wake_sequencer_cosim.spice).
.subckt wake_sequencers VDDD VSS clk rst_n pd0 core_ok0 byp0 ready0 pd1 core_ok1 byp1 ready1
+ pd2 core_ok2 byp2 ready2

* Sense the inputs at vddd/2
ain [%vd(clk VSS) %vd(rst_n VSS) %vd(pd0 VSS) %vd(core_ok0 VSS) %vd(pd1 VSS) %vd(core_ok1 VSS)
+ %vd(pd2 VSS) %vd(core_ok2 VSS)]
+ [clk_d rst_n_d pd0_d core_ok0_d pd1_d core_ok1_d pd2_d core_ok2_d] wake_sequencers_in
.model wake_sequencers_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* Run the three in one Icarus simulation
acore [clk_d rst_n_d pd0_d core_ok0_d pd1_d core_ok1_d pd2_d core_ok2_d]
+ [byp0_d ready0_d byp1_d ready1_d byp2_d ready2_d] wake_sequencers_rtl
.model wake_sequencers_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/cosim/wake_sequencers.vvp"]

* Drive the outputs at the logic supply
aout [byp0_d ready0_d byp1_d ready1_d byp2_d ready2_d]
+ [byp0_drive ready0_drive byp1_drive ready1_drive byp2_drive ready2_drive] wake_sequencers_out
.model wake_sequencers_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=3n t_fall=3n

* Add the drivers' output resistance
rbyp0 byp0_drive byp0 2k
rready0 ready0_drive ready0 2k
rbyp1 byp1_drive byp1 2k
rready1 ready1_drive ready1 2k
rbyp2 byp2_drive byp2 2k
rready2 ready2_drive ready2 2k

.ends wake_sequencers
