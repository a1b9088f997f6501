* Invela analog core
.subckt invela_core VDDA VDDD VSS pd byp core_ok isnk0 isnk1 isnk2 isrc

* Supply crossings
* pd and byp come from VDDD and core_ok goes back to it. Either supply may sit 0.36 V
* above the other, so a plain inverter across the boundary would leak microamps.
xlspd VDDD VDDA VSS pd pd_a level_shifter
xlsbyp VDDD VDDA VSS byp byp_a level_shifter
xlsok VDDA VDDD VSS ok_a core_ok level_shifter

* Enable buffers
* en follows pd directly, not through the synchroniser, so the core starts at once
xeni1 en pd_a VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeni2 en pd_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenb1 enb en VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenb2 enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Core, start-up and outputs
xcore VDDA VSS en enb vbn vbp vcn vcp vgn_ref vcna bmr_core
xstartup VDDA VSS en enb vbn vbp vcn vcp vgn_ref vcna ok_a startup
xarray VDDA VSS en enb vgn_ref vcna vgn_ref vgp_ref vgn vgp isnk0 isnk1 isnk2 isrc mirror_array

* Gate-line filters
* filter_p's rail is VDDA, so the source gate follows the supply
xfilter_n VDDA VSS vgn_ref vgn VSS byp_a noise_filter
xfilter_p VDDA VSS vgp_ref vgp VDDA byp_a noise_filter
.ends invela_core
