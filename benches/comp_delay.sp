Lakhv comparator decision delay and supply current

vvdd vdd 0 pwl 0 0 1u {vdd}
vvddl vddl 0 pwl 0 0 1u {vddl}
vvref vref_source 0 pwl 0 0 1u 1.2
rvref vref_source vref 1k

* REF at LEVEL 10, as the level string gives it at its worst tap: 270 kOhm and the 2 pF MIM filter
.param ref=1.066667
vlevel ref_source 0 pwl 0 0 1u {ref}
rlevel ref_source ref 270k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* clock from the end of the ramp, falling edges at 1.1 us + n 200 ns
vclk clk_source 0 pulse 0 {vddl} 1u 1n 1n 99n 200n
rclk clk_source clk 1k

* calibration until 7.4 us, then INP on TAP at mid code
vcal cal_source 0 pwl 0 0 1u {vddl} 7.402u {vddl} 7.403u 0
rcal cal_source cal 1k
vlow low_source 0 0
rlow low_source low 1k
vhigh high_source 0 pwl 0 0 1u {vddl}
rhigh high_source high 1k

* Overdrive at each rising edge: -10, +2, -2, +10, -10 mV, so that every decision from
* 7.7 us on flips the outputs, and the small ones follow a large one of the other sign.
vtap tap_source 0 pwl 0 0 1u {ref} 7.402u {ref} 7.403u {ref-10m} 7.602u {ref-10m} 7.603u {ref+2m}
+ 7.802u {ref+2m} 7.803u {ref-2m} 8.002u {ref-2m} 8.003u {ref+10m} 8.202u {ref+10m} 8.203u {ref-10m}
rtap tap_source tap 2k
ctap tap 0 4p

xdut tap vref ref cal low low low low high clk en cmp vdd vddl 0 lakhv_comp

* next stages, the clock driver on EN and the controller on CMP
cen en 0 20f
ccmp cmp 0 20f


.control
set num_threads=1
save v(clk) v(en) v(cmp) v(vdd) v(vddl) i(vvdd) i(vvddl)
tran 5n 8.4u 0 5n uic
let half_vddl = v(vddl)[length(time)-1] / 2
let half_vdd = v(vdd)[length(time)-1] / 2
meas tran cmp_p2 trig v(clk) val=$&half_vddl fall=1 td=7.65u targ v(cmp) val=$&half_vddl rise=1 td=7.65u
meas tran en_p2 trig v(clk) val=$&half_vddl fall=1 td=7.65u targ v(en) val=$&half_vdd fall=1 td=7.65u
meas tran cmp_n2 trig v(clk) val=$&half_vddl fall=1 td=7.85u targ v(cmp) val=$&half_vddl fall=1 td=7.85u
meas tran en_n2 trig v(clk) val=$&half_vddl fall=1 td=7.85u targ v(en) val=$&half_vdd rise=1 td=7.85u
meas tran cmp_p10 trig v(clk) val=$&half_vddl fall=1 td=8.05u targ v(cmp) val=$&half_vddl rise=1 td=8.05u
meas tran en_p10 trig v(clk) val=$&half_vddl fall=1 td=8.05u targ v(en) val=$&half_vdd fall=1 td=8.05u
meas tran cmp_n10 trig v(clk) val=$&half_vddl fall=1 td=8.25u targ v(cmp) val=$&half_vddl fall=1 td=8.25u
meas tran en_n10 trig v(clk) val=$&half_vddl fall=1 td=8.25u targ v(en) val=$&half_vdd rise=1 td=8.25u

* supply currents over ten whole cycles of calibration, after the bias has settled
meas tran idd_avg avg i(vvdd) from=5u to=7u
meas tran iddl_avg avg i(vvddl) from=5u to=7u
let delays = vector(8)
let delays[0] = cmp_p2
let delays[1] = en_p2
let delays[2] = cmp_n2
let delays[3] = en_n2
let delays[4] = cmp_p10
let delays[5] = en_p10
let delays[6] = cmp_n10
let delays[7] = en_n10
let delay_ns = vecmax(delays) * 1e9
let delay_small_ns = vecmax(delays[0,3]) * 1e9
let idd_ua = -idd_avg * 1e6
let iddl_ua = -iddl_avg * 1e6
print delay_ns
print delay_small_ns
print idd_ua
print iddl_ua
.endc
.end
