Lakhv comparator bias start-up from a supply ramp

.param ramp=1u
* input common mode, LEVEL 15 on the fast ramp and LEVEL 0 on the slow one
.param ref=1.2
vvdd vdd 0 pwl 0 0 {ramp} {vdd}
vvddl vddl 0 pwl 0 0 {ramp} {vddl}
vvref vref_source 0 pwl 0 0 {ramp} 1.2
rvref vref_source vref 1k

* REF as the level string gives it at its worst tap: 270 kOhm and the 2 pF MIM filter
vlevel ref_source 0 pwl 0 0 {ramp} {ref}
rlevel ref_source ref 270k
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* controller in reset, clock held low
vclk clk_source 0 0
rclk clk_source clk 1k
vcal cal_source 0 pwl 0 0 {ramp} {vddl}
rcal cal_source cal 1k
vtrim trim_source 0 0
rtrim trim_source trim 1k
vtap tap_source 0 0
rtap tap_source tap 2k
ctap tap 0 4p

xdut tap vref ref cal trim trim trim trim trim clk en cmp vdd vddl 0 lakhv_comp

.control
set num_threads=1
* The drop across RB stands for the bias current, so the bench needs no device names.
save v(xdut.xbias.nbr) v(xdut.xpre.s1) v(xdut.xpre.s2)

* fast ramp
tran 20n 31u 0 20n uic
let final = v(xdut.xbias.nbr)[length(time)-1]
let outside = abs(v(xdut.xbias.nbr) / final - 1) gt 0.05
let settle_fast_us = (vecmax(outside * time) - 1u) * 1e6
if settle_fast_us lt 0
  let settle_fast_us = 0
end
let bias_drop_fast_mv = final * 1e3
print bias_drop_fast_mv
print settle_fast_us
let tail_headroom_mv = v(xdut.xpre.s1)[length(time)-1] * 1e3
let second_tail_headroom_mv = v(xdut.xpre.s2)[length(time)-1] * 1e3
print tail_headroom_mv
print second_tail_headroom_mv

* slow ramp, at 0.8 V common mode for the tail's lowest point
alterparam ramp=100u
alterparam ref=0.8
reset
tran 100n 130u 0 100n uic
let final = v(xdut.xbias.nbr)[length(time)-1]
let outside = abs(v(xdut.xbias.nbr) / final - 1) gt 0.05
let settle_slow_us = (vecmax(outside * time) - 100u) * 1e6
if settle_slow_us lt 0
  let settle_slow_us = 0
end
let bias_drop_slow_mv = final * 1e3
print bias_drop_slow_mv
print settle_slow_us
let tail_headroom_low_cm_mv = v(xdut.xpre.s1)[length(time)-1] * 1e3
print tail_headroom_low_cm_mv

* the fast ramp's figures stay in the first plot
let settle_us = tran1.settle_fast_us
if settle_slow_us gt settle_us
  let settle_us = settle_slow_us
end
print settle_us
.endc
.end
