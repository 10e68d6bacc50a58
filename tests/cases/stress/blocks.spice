* two small blocks for the stress generator
.subckt leaf IN OUT HI VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.3 as=0.3 pd=2.6 ps=2.6
XP OUT IN HI HI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6
XC OUT mid sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 mid VSS sky130_fd_pr__cap_mim_m3_2 w=10 l=10
.ends
.subckt pair A B TOP VSS
X1 A B TOP VSS leaf
XS TOP A B VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=3 as=3 pd=11 ps=11
.ends
