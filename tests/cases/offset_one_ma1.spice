* offset case: fgamp with one MA1 finger where the design point has eight
.subckt fgamp vdd vss inp inn outp outn vsp ibias rst rstg
XMA1_1 a1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA2_1 a2 x tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA2_2 a2 x tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
.ends fgamp
