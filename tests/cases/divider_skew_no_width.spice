* Skew transform case: a MIM instance with no width
.subckt nowidth A B C
XA B C sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB A B sky130_fd_pr__cap_mim_m3_2 l=10
.ends nowidth
