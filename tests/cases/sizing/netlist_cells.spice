* cells of a bench
.subckt vcm vdda vssa en vcm vcmc
r1 vdda vcm 1k
.ends vcm
.subckt costherm_opamp vdda vssa en inp inn out ibias
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends costherm_opamp
.subckt bias vdda vssa en vbp ibias
r2 vbp vssa 1k
.ends bias
