Lakhv divider with the comparator on TAP at the trim code found: trip on a slow ramp and ratio

.param tramp=1u
.param tperiod=200n
.param tedge={tramp+50n}
.param settle_cycles=8
.param code=16
.param level=10
.param vout_low=7.88 vout_high=8.12

* controller outputs change 2 ns after a rising edge of CLK
.param tconnect={tedge+settle_cycles*tperiod+2n}
.param trelease={tconnect+2*tperiod}

* Output at 1 V/us up to vout_low, settled for 1 us, then 2 mV a clock period up to
* vout_high and held. The slow ramp starts half a period after a rising edge.
.param tslow={tedge+ceil((trelease+2u+vout_low*1u-tedge)/tperiod)*tperiod+tperiod/2}
.param ttop={tslow+(vout_high-vout_low)/2m*tperiod}
.param tstop={ttop+1u}

* supplies ramp from 0 V, so the divider starts discharged
Vvdd VDD 0 pwl(0 0 {tramp} {vdd})
Vvddl VDDL 0 pwl(0 0 {tramp} {vddl})

Vref VREFS 0 pwl(0 0 {tramp} 1.2)
Rref VREFS VREF 500

Vclk CLKS 0 pulse(0 {vddl} {tedge} 1n 1n {tperiod/2-1n} {tperiod})
Rclk CLKS CLK 100

* controller outputs in its own sequence, trim code held from the start
Vcal CALS 0 pwl(0 0 {tramp} {vddl} {tconnect} {vddl} {tconnect+1n} 0)
Rcal CALS CAL 1k
Vrst RSTS 0 pwl(0 0 {tramp} {vddl} {trelease} {vddl} {trelease+1n} 0)
Rrst RSTS RST 1k
Vtrim0 TRIMS0 0 pwl(0 0 {tramp} {vddl*(code-2*floor(code/2))})
Vtrim1 TRIMS1 0 pwl(0 0 {tramp} {vddl*(floor(code/2)-2*floor(code/4))})
Vtrim2 TRIMS2 0 pwl(0 0 {tramp} {vddl*(floor(code/4)-2*floor(code/8))})
Vtrim3 TRIMS3 0 pwl(0 0 {tramp} {vddl*(floor(code/8)-2*floor(code/16))})
Vtrim4 TRIMS4 0 pwl(0 0 {tramp} {vddl*floor(code/16)})
Rtrim0 TRIMS0 TRIM0 1k
Rtrim1 TRIMS1 TRIM1 1k
Rtrim2 TRIMS2 TRIM2 1k
Rtrim3 TRIMS3 TRIM3 1k
Rtrim4 TRIMS4 TRIM4 1k

* ratio trim chosen at typical, rtrim0 to rtrim3 given by the bench as in the whole generator
Vrt0 RTRIM0 0 pwl(0 0 {tramp} {rtrim0*vdd})
Vrt1 RTRIM1 0 pwl(0 0 {tramp} {rtrim1*vdd})
Vrt2 RTRIM2 0 pwl(0 0 {tramp} {rtrim2*vdd})
Vrt3 RTRIM3 0 pwl(0 0 {tramp} {rtrim3*vdd})

* output through 1 kOhm onto the 40 pF load
Vout VOUTS 0 pwl(0 0 {trelease+1u} 0 {trelease+1u+vout_low*1u} {vout_low} {tslow} {vout_low}
+ {ttop} {vout_high})
Rout VOUTS VOUT 1k
Cload VOUT 0 40p

* level select as the controller drives it, held from the start, and the discharge off
Vsel0 SELS0 0 pwl(0 0 {tramp} {vddl*(level-2*floor(level/2))})
Vsel1 SELS1 0 pwl(0 0 {tramp} {vddl*(floor(level/2)-2*floor(level/4))})
Vsel2 SELS2 0 pwl(0 0 {tramp} {vddl*(floor(level/4)-2*floor(level/8))})
Vsel3 SELS3 0 pwl(0 0 {tramp} {vddl*floor(level/8)})
Rsel0 SELS0 SEL0 1k
Rsel1 SELS1 SEL1 1k
Rsel2 SELS2 SEL2 1k
Rsel3 SELS3 SEL3 1k
Vdis DISS 0 0
Rdis DISS DIS 1k

Xlevel VREF SEL0 SEL1 SEL2 SEL3 REF VDD VDDL 0 lakhv_level
Xcomp TAP VREF REF CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK EN CMP VDD VDDL 0 lakhv_comp
Xdivider VOUT TAP REF RST DIS RTRIM0 RTRIM1 RTRIM2 RTRIM3 VDD VDDL 0 lakhv_divider

* wire loads of the top level, the clock driver on EN and the controller on CMP
Cw_tap TAP 0 10f
Cw_ref REF 0 30f
Cw_en EN 0 20f
Cw_cmp CMP 0 25f
Cw_vout VOUT 0 50f

.save v(tap) v(vout) v(cmp)

* No device bypass. It loses charge on the floating TAP node, which read the ratio 0.14%
* high at tt, so it stays off here and in the closed loop.
.options method=gear klu
.tran 5n {tstop} 0 5n uic

* the first decision above on the slow ramp, and TAP over the last clock period held
.meas tran trip_vout find v(vout) when v(cmp)={vddl/2} rise=1 td={tslow}
.meas tran tap_top avg v(tap) from={tstop-tperiod} to={tstop}
.meas tran vout_top avg v(vout) from={tstop-tperiod} to={tstop}

.control
set num_threads=1
.endc

.end
