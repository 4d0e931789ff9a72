* offset case: fgamp whose second MA1 finger takes its gate from vbp instead of vref
.subckt fgamp vdd vss inp inn outp outn vsp ibias rst rstg
XMA1_1 a1 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA1_2 a1 vbp tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA2_1 a2 x tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
XMA2_2 a2 x tail tail sky130_fd_pr__pfet_01v8_lvt W=2.5 L=0.5
.ends fgamp
