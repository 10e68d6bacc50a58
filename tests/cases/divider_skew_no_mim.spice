* Skew transform case: no MIM at all
.subckt nomim A B
XM A B B B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
C1 A B 100f
.ends nomim
