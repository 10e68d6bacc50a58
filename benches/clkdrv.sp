clkdrv: clock driver alone on the pump's flying capacitors

* supplies and bench sources
VDD vdd 0 pwl(0 0 1u {vdd})
VDDL vddl 0 pwl(0 0 1u {vddl})
VCLKIN clkin 0 pulse(0 {vddl} 1.1u 1n 1n 99n 200n)
RCLK clkin clk 200
VREFIN vrefin 0 pwl(0 0 1u 1.2)
RREF vrefin vref 1k
VPEN penin 0 pwl(0 0 7.12u 0 7.121u {vddl})
RPEN penin pen 1k

* EN is low for two cycles in every five, changing 20 ns after a falling edge of CLK
VEN enin 0 pulse({vdd} 0 8.02u 1n 1n 0.399u 1u)
REN enin en 1k

xdrv clk en pen vref phi1 phi2 enb vdd vddl 0 lakhv_clkdrv

* load: the flying capacitors of the pump, each to VSS, with their bottom-plate estimates
XC1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
XC3A m3 0 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC3B phi1 m3 sky130_fd_pr__cap_mim_m3_2 w=86 l=86
XC5A m5 0 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC5B phi1 m5 sky130_fd_pr__cap_mim_m3_2 w=86 l=86
XC2A m2 0 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC2B phi2 m2 sky130_fd_pr__cap_mim_m3_2 w=86 l=86
XC4A m4 0 sky130_fd_pr__cap_mim_m3_1 w=86 l=86
XC4B phi2 m4 sky130_fd_pr__cap_mim_m3_2 w=86 l=86
CBP1 phi1 0 1.10p
CBP2 phi2 0 0.88p

.save v(clk) v(vdd) v(phi1) v(phi2) v(enb)
+ v(xdrv.vclk) v(xdrv.hold) v(xdrv.top) v(xdrv.bot) v(xdrv.vrefl)

.tran 0.2n 13u uic

.control
set num_threads=1
run

* VCLK
meas tran vclk avg v(xdrv.vclk) from=11u to=13u
meas tran vclk_max max v(xdrv.vclk)
echo "vclk = $&vclk"
echo "vclk_max = $&vclk_max"
let v95 = 0.95*vclk
meas tran tsettle when v(xdrv.vclk)=$&v95 rise=1
let vclk_settle_us = 1e6*(tsettle - 1u)
echo "vclk_settle_us = $&vclk_settle_us"

* non-overlap at 0.2 V, on running cycles
meas tran nol12 trig v(phi1) val=0.2 fall=1 td=8.6u targ v(phi2) val=0.2 rise=1 td=8.6u
meas tran nol21 trig v(phi2) val=0.2 fall=1 td=8.7u targ v(phi1) val=0.2 rise=1 td=8.7u
let nol12_ns = 1e9*nol12
let nol21_ns = 1e9*nol21
echo "nol12_ns = $&nol12_ns"
echo "nol21_ns = $&nol21_ns"

* CLK rising edge to PHI1 at half swing
let half = 0.5*vclk
meas tran tphi1 when v(phi1)=$&half rise=1 td=8.7u
let delay_ns = 1e9*(tphi1 - 8.7005u)
echo "delay_ns = $&delay_ns"

* whole-cycle gating, sampled mid-phase
* PHI2 stays high through skipped cycles and while PEN is low
meas tran a0 find v(phi1) at=8.15u
meas tran b0 find v(phi2) at=8.25u
meas tran a1 find v(phi1) at=8.35u
meas tran b1 find v(phi2) at=8.45u
meas tran a2 find v(phi1) at=8.55u
meas tran b2 find v(phi2) at=8.65u
meas tran a3 find v(phi1) at=8.75u
meas tran b3 find v(phi2) at=8.85u
meas tran a4 find v(phi1) at=8.95u
meas tran b4 find v(phi2) at=9.05u
meas tran a5 find v(phi1) at=9.15u
meas tran b5 find v(phi2) at=9.25u
meas tran a6 find v(phi1) at=9.35u
meas tran b6 find v(phi2) at=9.45u
meas tran a7 find v(phi1) at=9.55u
meas tran b7 find v(phi2) at=9.65u
meas tran a8 find v(phi1) at=9.75u
meas tran b8 find v(phi2) at=9.85u
meas tran a9 find v(phi1) at=9.95u
meas tran b9 find v(phi2) at=10.05u
meas tran idle1 max v(phi1) from=1.1u to=7.1u
meas tran idle2 min v(phi2) from=4u to=7.1u
meas tran enb_off min v(enb) from=2u to=7.1u
meas tran enb_on max v(enb) from=7.3u to=13u
let vs = v(vdd)
let errors = 0
let errors = errors + (a0 gt 0.5*vclk)
let errors = errors + (b0 lt 0.5*vclk)
let errors = errors + (a1 gt 0.5*vclk)
let errors = errors + (b1 lt 0.5*vclk)
let errors = errors + (a2 lt 0.5*vclk)
let errors = errors + (b2 lt 0.5*vclk)
let errors = errors + (a3 lt 0.5*vclk)
let errors = errors + (b3 lt 0.5*vclk)
let errors = errors + (a4 lt 0.5*vclk)
let errors = errors + (b4 lt 0.5*vclk)
let errors = errors + (a5 gt 0.5*vclk)
let errors = errors + (b5 lt 0.5*vclk)
let errors = errors + (a6 gt 0.5*vclk)
let errors = errors + (b6 lt 0.5*vclk)
let errors = errors + (a7 lt 0.5*vclk)
let errors = errors + (b7 lt 0.5*vclk)
let errors = errors + (a8 lt 0.5*vclk)
let errors = errors + (b8 lt 0.5*vclk)
let errors = errors + (a9 lt 0.5*vclk)
let errors = errors + (b9 lt 0.5*vclk)
let errors = errors + (idle1 gt 0.2) + (idle2 lt 0.8*vclk) + (enb_off lt 0.9*vecmax(vs)) + (enb_on gt 0.2)
let gating_errors = errors
echo "gating_errors = $&gating_errors"

* device stress: every node of the block stays within VDD except the natives' pairs
define mx(a, b) 0.5*(a + b + abs(a - b))
let ck = v(xdrv.vclk)
let hd = v(xdrv.hold)
let nvt = mx(mx(abs(vs - hd), abs(hd - ck)), abs(vs - ck))
let nvt = mx(nvt, mx(abs(v(xdrv.top) - v(xdrv.vrefl)), v(xdrv.top)))
let nvt_max = vecmax(nvt)
let hv_max = vecmax(vs)
let cm = mx(mx(abs(v(xdrv.top) - v(xdrv.bot)), hd), mx(ck, v(xdrv.vrefl)))
let mim_max = vecmax(cm)
echo "nvt_max = $&nvt_max"
echo "hv_max = $&hv_max"
echo "mim_max = $&mim_max"
.endc
.end
