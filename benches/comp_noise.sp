Lakhv comparator preamplifier noise, an estimate from .noise

* KLU breaks .noise
.option sparse

vvdd vdd 0 {vdd}
vvref vref 0 1.2

* INP through 3 kOhm for the input switch, which stays out of the noise path because
* a fully-on nfet_g5v0d10v5 has negative thermal noise in the kit's model
vin inp_source 0 dc 1.2 ac 1
rswitch inp_source inp 3k

* bias and preamplifier at mid code
xbias vref nb nd vdd 0 lakhv_comp_bias
xpre inp vref nb nd 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 e1 e2 vdd 0 lakhv_comp_preamp

* an unpowered whole comparator, only so that its cell and subcircuits are loaded
xcell 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lakhv_comp

* latch pair as the load
xload1 0 e1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xload2 0 e2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2

.control
set num_threads=1
ac lin 1 10k 10k
let gain = abs(v(e1) - v(e2))
let preamp_gain = gain
print preamp_gain

* From 10 kHz up: slower noise moves the trip point little over one regulated run, and
* whatever is left from power-up is trimmed with the offset.
noise v(e1,e2) vin dec 20 10k 10g
setplot noise2
let vnoise_uv = onoise_total / ac1.preamp_gain * 1e6
print vnoise_uv
.endc
.end
