* offset case: an fgamp subcircuit with A's MA2 but no MA1
.subckt fgamp vdd vss inp inn outp outn vsp ibias rst rstg
XMA2_1 a2 x tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA2_2 a2 x tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMREF_1 vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.8 L=0.7
.ends fgamp
