Lakhv closed loop of the four analog blocks, sequenced by the bench, under 40 pF and 10 uA

.param tramp=1u
.param tperiod=200n
.param tedge={tramp+50n}
.param settle_cycles=16
.param code=16
.param level=10
.param load=10u

* controller outputs change 2 ns after a rising edge of CLK
.param tconnect={tedge+settle_cycles*tperiod+2n}
.param trelease={tconnect+2*tperiod}
.param tstop={trelease+60.2u}

* supplies ramp from 0 V, so every node and the divider start discharged
Vvdd VDD 0 pwl(0 0 {tramp} {vdd})
Vvddl VDDL 0 pwl(0 0 {tramp} {vddl})

* reference and clock through a source resistance, 1 ns edges
Vref VREFS 0 pwl(0 0 {tramp} 1.2)
Rref VREFS VREF 500

Vclk CLKS 0 pulse(0 {vddl} {tedge} 1n 1n {tperiod/2-1n} {tperiod})
Rclk CLKS CLK 100

* Controller outputs: the trim code found by the search is held from the start, so settle
* and search shrink to a short settle. Connect and run follow the controller's own sequence.
Vcal CALS 0 pwl(0 0 {tramp} {vddl} {tconnect} {vddl} {tconnect+1n} 0)
Rcal CALS CAL 1k
Vrst RSTS 0 pwl(0 0 {tramp} {vddl} {trelease} {vddl} {trelease+1n} 0)
Rrst RSTS RST 1k
Vpen PENS 0 pwl(0 0 {trelease} 0 {trelease+1n} {vddl})
Rpen PENS PEN 1k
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
Xclkdrv CLK EN PEN VREF PHI1 PHI2 ENB VDD VDDL 0 lakhv_clkdrv
Xpump PHI1 PHI2 ENB VOUT VDD 0 lakhv_pump
Xdivider VOUT TAP REF RST DIS RTRIM0 RTRIM1 RTRIM2 RTRIM3 VDD VDDL 0 lakhv_divider

* wire loads of the top level, and the controller's inputs on CMP
Cw_tap TAP 0 10f
Cw_ref REF 0 30f
Cw_en EN 0 20f
Cw_cmp CMP 0 20f
Cw_phi1 PHI1 0 100f
Cw_phi2 PHI2 0 100f
Cw_enb ENB 0 20f
Cw_vout VOUT 0 50f
Cctrl_cmp CMP 0 5f

* EEPROM load: 40 pF and a sink that is constant above 1 V
Cload VOUT 0 40p
Bload VOUT 0 I = {load}*min(max(v(VOUT), 0), 1)

.save v(VOUT) v(VDDL) v(PEN)

* No device bypass. It loses charge on the floating TAP node at every fast VOUT edge, and
* the ratio rose by about 0.07% every 10 us at tt, which put the mean 30 mV low.
.options method=gear klu
.tran 5n {tstop} uic

.control
set num_threads=1
run
linearize v(VOUT) v(VDDL) v(PEN)
set wr_singlescale
set wr_vecnames
wrdata model_loop.txt v(VOUT) v(VDDL) v(PEN)
.endc

.end
