* Skew transform case: cap_mim_m3_1 only
.subckt onelayer A B
XA A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends onelayer
