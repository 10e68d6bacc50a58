* Skew transform case: a MIM instance whose width is not a number
.subckt garbled A B C
XA B C sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XB A B sky130_fd_pr__cap_mim_m3_2 w=ten l=10
.ends garbled
