Lakhv level string: taps, steps, settling after a full jump, current from VREF and noise at REF

.option sparse

vvdd vdd 0 dc {vdd} pwl 0 0 1u {vdd}
vvddl vddl 0 dc {vddl} pwl 0 0 1u {vddl}
vvref vref_source 0 dc 1.2 ac 1 pwl 0 0 1u 1.2
rvref vref_source vref 500

* Code k is applied at 4 + 6k us and read 6 us later, from code 0 up to code 15 at 100 us.
* Then 15 -> 0 at 100 us and 0 -> 15 at 112 us, each read 12 us later.
vsel0 sel0_source 0 dc 0 pwl 0 0 10u 0 10.001u {vddl} 16u {vddl} 16.001u 0 22u 0 22.001u {vddl}
+ 28u {vddl} 28.001u 0 34u 0 34.001u {vddl} 40u {vddl} 40.001u 0 46u 0 46.001u {vddl}
+ 52u {vddl} 52.001u 0 58u 0 58.001u {vddl} 64u {vddl} 64.001u 0 70u 0 70.001u {vddl}
+ 76u {vddl} 76.001u 0 82u 0 82.001u {vddl} 88u {vddl} 88.001u 0 94u 0 94.001u {vddl}
+ 100u {vddl} 100.001u 0 112u 0 112.001u {vddl}
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 dc 0 pwl 0 0 16u 0 16.001u {vddl} 28u {vddl} 28.001u 0 40u 0 40.001u {vddl}
+ 52u {vddl} 52.001u 0 64u 0 64.001u {vddl} 76u {vddl} 76.001u 0 88u 0 88.001u {vddl}
+ 100u {vddl} 100.001u 0 112u 0 112.001u {vddl}
rsel1 sel1_source sel1 1k
vsel2 sel2_source 0 dc 0 pwl 0 0 28u 0 28.001u {vddl} 52u {vddl} 52.001u 0 76u 0 76.001u {vddl}
+ 100u {vddl} 100.001u 0 112u 0 112.001u {vddl}
rsel2 sel2_source sel2 1k
vsel3 sel3_source 0 dc 0 pwl 0 0 52u 0 52.001u {vddl} 100u {vddl} 100.001u 0 112u 0 112.001u {vddl}
rsel3 sel3_source sel3 1k

xdut vref sel0 sel1 sel2 sel3 ref vdd vddl 0 lakhv_level

* comparator input: the pair's gate and wire, and the junction of its off calibration switch
cin ref 0 0.1p
xjunction ref 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0 pd=2.04 ps=0

.control
set num_threads=1
save v(ref) i(vvref)
tran 5n 124u 0 20n uic

* a tap left at 1 V would fail its row if its measure failed
let taps = vector(16)
let ideal = vector(16)
let code = 0
repeat 16
  let read_time = 10u + 6u * code
  let tap_now = 1
  meas tran tap_now find v(ref) at=$&read_time
  let taps[code] = tap_now
  let ideal[code] = 1.2 * (30 + code) / 45
  let code = code + 1
end

let errors = (taps - ideal) * 1e3
let error_high = vecmax(errors)
let error_low = vecmin(errors)
if abs(error_low) gt abs(error_high)
  let tap_error_mv = error_low
else
  let tap_error_mv = error_high
end
let tap0_v = taps[0]
let tap10_v = taps[10]
let tap15_v = taps[15]
let steps = (taps[1,15] - taps[0,14]) * 1e3
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)

* settling: last time in each jump's window that REF is more than 1 mV from where it ends
let low_end = 1
let high_end = 1
meas tran low_end find v(ref) at=111.9u
meas tran high_end find v(ref) at=123.9u
let after_fall = (time gt 100e-6) * (time lt 112e-6) * (abs(v(ref) - low_end) gt 1e-3)
let after_rise = (time gt 112e-6) * (time lt 124e-6) * (abs(v(ref) - high_end) gt 1e-3)
let settle_fall_us = (vecmax(after_fall * time) - 100e-6) * 1e6
let settle_rise_us = (vecmax(after_rise * time) - 112e-6) * 1e6
let settle_us = settle_fall_us
if settle_rise_us gt settle_fall_us
  let settle_us = settle_rise_us
end

meas tran ivref avg i(vvref) from=60u to=64u
let ivref_ua = -ivref * 1e6

print tap_error_mv tap0_v tap10_v tap15_v step_min_mv step_max_mv
print settle_fall_us settle_rise_us settle_us ivref_ua

* REF noise at code 0, where the string's resistance is highest; an estimate from .noise
save all
noise v(ref) vvref dec 20 1k 10g
setplot noise2
let ref_noise_uv = onoise_total * 1e6
print ref_noise_uv
.endc
.end
