* Skew transform case: two layers, a continuation line and a non-MIM device
.subckt skewcase TOP MID BOT VSS
XA MID BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB TOP MID sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XC TOP MID2 sky130_fd_pr__cap_mim_m3_2
+ w=4 l=5
XD MID2 VSS SKY130_FD_PR__CAP_MIM_M3_1 l=2 w=20
XM BOT TOP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=13.2 ps=13.2
C1 TOP VSS 10f
.ends skewcase
