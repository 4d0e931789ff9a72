* mismatch_fet_no_area: an nfet whose VT mismatch does not scale with the instance's area
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l=1 w=1
Mnfet d g s b nlowvt_model l={l} w={w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)}
.ends
