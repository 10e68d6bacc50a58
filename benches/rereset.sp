rereset: clock driver, pump and divider pumped to 8.0 V, RSTN low for 2 us, then released again

* RST and PEN follow the controller. RST falls 2 ns after a rising edge of CLK and PEN rises
* half a period later. When RSTN falls both move at once, here in the middle of a PHI1 pulse.
* Once RSTN is back, the controller holds them for two synchroniser edges and 44 cycles of
* settle, search and connect, so the pump is held for 11.2 us in all. The first rise gets
* 32.7 us, since from a cold start the pump takes up to 25.4 us to 98% at -40 C (hvgen).
.param tramp=1u
.param tperiod=200n
.param tedge={tramp+50n}
.param trelease={tedge+16*tperiod+2n}
.param treset={tedge+180*tperiod+50n}
.param trerelease={tedge+(180+10+1+45)*tperiod+2n}
.param tstop={trerelease+10.1u}

* supplies ramp from 0 V, so every node and the divider start discharged
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vddl})

* reference and clock through a source resistance, 1 ns edges
VREFIN vrefin 0 pwl(0 0 {tramp} 1.2)
RREF vrefin vref 500

* REF at LEVEL 10 as the level string gives it at its worst tap, discharge off
VLEVEL levelin 0 pwl(0 0 {tramp} 1.066667)
RLEVEL levelin ref 270k
XCREF ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RDIS dis 0 1k
VCLKIN clkin 0 pulse(0 {vddl} {tedge} 1n 1n {tperiod/2-1n} {tperiod})
RCLK clkin clk 100

* controller outputs, 1 ns edges through 1 kOhm
VRST rstin 0 pwl(0 0 {tramp} {vddl} {trelease} {vddl} {trelease+1n} 0
+ {treset} 0 {treset+1n} {vddl} {trerelease} {vddl} {trerelease+1n} 0)
RRST rstin rst 1k
VPEN penin 0 pwl(0 0 {trelease+tperiod/2} 0 {trelease+tperiod/2+1n} {vddl}
+ {treset} {vddl} {treset+1n} 0 {trerelease+tperiod/2} 0 {trerelease+tperiod/2+1n} {vddl})
RPEN penin pen 1k

* the comparator asks for every cycle
VEN enin 0 pwl(0 0 {tramp} {vdd})
REN enin en 1k

* ratio trim chosen at typical, code 10
VRT0 rtrim0 0 0
VRT1 rtrim1 0 pwl(0 0 {tramp} {vdd})
VRT2 rtrim2 0 0
VRT3 rtrim3 0 pwl(0 0 {tramp} {vdd})

xdrv clk en pen vref phi1 phi2 enb vdd vddl 0 lakhv_clkdrv
xpump phi1 phi2 enb vout vdd 0 lakhv_pump
xdivider vout tap ref rst dis rtrim0 rtrim1 rtrim2 rtrim3 vdd vddl 0 lakhv_divider

* wire loads of the top level, and the comparator's input on TAP
CW_TAP tap 0 20f
CW_PHI1 phi1 0 100f
CW_PHI2 phi2 0 100f
CW_ENB enb 0 20f
CW_VOUT vout 0 50f

* EEPROM load: 40 pF and a 10 uA sink that is constant above 1 V
CLOAD vout 0 40p
BLOAD vout 0 I = 10u*min(max(v(vout), 0), 1)

* Hold: a sink of 1 kOhm above 8.0 V, as the comparator's skipped cycles would hold it.
* Being one-sided, it lets the divider's own switch empty VOUT in reset.
BHOLD vout 0 I = 1m*max(v(vout) - 8.0, 0)

.save v(vout) v(tap) v(pen) v(enb) v(phi1)
+ v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5)

* Steps of at most 2 ns, as in pump_load
.tran 2n {tstop} uic

.control
set num_threads=1
run

* VOUT held before the reset, and each release at PEN's half swing
meas tran vddl_run find v(vddl) at=4u
let half_l = 0.5*vddl_run
meas tran vout_held avg v(vout) from=35u to=37u
meas tran t_first when v(pen)=$&half_l rise=1
meas tran t_second when v(pen)=$&half_l rise=2

* what the reset left at the second release, the highest stage node first
* The larger of two vectors is (a + b + |a - b|) / 2, point by point.
let top_12 = 0.5*(v(xpump.n1) + v(xpump.n2) + abs(v(xpump.n1) - v(xpump.n2)))
let top_34 = 0.5*(v(xpump.n3) + v(xpump.n4) + abs(v(xpump.n3) - v(xpump.n4)))
let top_14 = 0.5*(top_12 + top_34 + abs(top_12 - top_34))
let node_top = 0.5*(top_14 + v(xpump.n5) + abs(top_14 - v(xpump.n5)))
meas tran stage_left_v find node_top at=$&t_second
meas tran n1_left_v find v(xpump.n1) at=$&t_second
meas tran n2_left_v find v(xpump.n2) at=$&t_second
meas tran n3_left_v find v(xpump.n3) at=$&t_second
meas tran n4_left_v find v(xpump.n4) at=$&t_second
meas tran n5_left_v find v(xpump.n5) at=$&t_second
meas tran vout_left_v find v(vout) at=$&t_second

* Largest voltage between neighbouring stage nodes after each release. It sits across the
* stage switch and the gates of the inverters beside it. A reset that leaves the nodes
* unevenly charged can leave n(k) above n(k+1), and the first cycles then add to that.
let step_21 = abs(v(xpump.n2) - v(xpump.n1))
let step_32 = abs(v(xpump.n3) - v(xpump.n2))
let step_43 = abs(v(xpump.n4) - v(xpump.n3))
let step_54 = abs(v(xpump.n5) - v(xpump.n4))
let top_a = 0.5*(step_21 + step_32 + abs(step_21 - step_32))
let top_b = 0.5*(step_43 + step_54 + abs(step_43 - step_54))
let step_top = 0.5*(top_a + top_b + abs(top_a - top_b))
let t_stop = time[length(time) - 1]
meas tran step_first_v max step_top from=$&t_first to=$&t_second
meas tran step_second_v max step_top from=$&t_second to=$&t_stop
meas tran step43_second_v max step_43 from=$&t_second to=$&t_stop

* VOUT over the last 1 us, about 9 us into the second rise (printed only)
let t_end = t_stop - 1u
meas tran vout_end avg v(vout) from=$&t_end to=$&t_stop
.endc

* device stress over the whole run
.include $ROOT/build/stress/rereset.inc

.end
