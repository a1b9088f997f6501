* Invela top level
.subckt invela VDDA VDDD VSS pd clk rst_n isnk0 isnk1 isnk2 isrc ready
xcore VDDA VDDD VSS pd byp core_ok isnk0 isnk1 isnk2 isrc invela_core
xseq VDDD VSS clk rst_n pd core_ok byp ready wake_sequencer

* Wire loads (estimates)
cw_ok core_ok VSS 20f
.ends invela
