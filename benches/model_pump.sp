Lakhv clock driver and pump: start-up into 40 pF and 10 uA, then held above and below vheld through 1 kOhm

.param tramp=1u
.param tperiod=200n
.param tedge={tramp+50n}

* released at the same edge as in the closed loop, so that VCLK has settled as far
.param settle_cycles=16
.param trelease={tedge+(settle_cycles+2)*tperiod+2n}

* Held at vheld + held_above up to tclimb after release, by when even ss_cold has risen to it and
* settled, then at vheld - held_below from tclimb + 0.5 us. Each window is the last ten cycles of
* its level. The model bench sets vheld to the level it predicts, and above 8.0 V a smaller
* held_above (the weakest pump reaches about 9.18 V under 10 uA) and a longer tclimb.
.param vheld=8.0
.param held_above=0.4 held_below=0.4
.param tclimb=34u
.param thold={trelease-2n+tclimb}
.param thigh={thold-2u}
.param tlow={thold+2.4u}
.param tstop={tlow+2u}

* supplies and bench sources, every cycle enabled
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDL vddl 0 pwl(0 0 {tramp} {vddl})
VCLKIN clkin 0 pulse(0 {vddl} {tedge} 1n 1n {tperiod/2-1n} {tperiod})
RCLK clkin clk 100
VREFIN vrefin 0 pwl(0 0 {tramp} 1.2)
RREF vrefin vref 500
VPEN penin 0 pwl(0 0 {trelease} 0 {trelease+1n} {vddl})
RPEN penin pen 1k
VEN enin 0 pwl(0 0 {tramp} {vdd})
REN enin en 1k

xdrv clk en pen vref phi1 phi2 enb vdd vddl 0 lakhv_clkdrv
xpump phi1 phi2 enb vpump vdd 0 lakhv_pump

* the pump's own current, into the whole load
VSENSE vpump vout 0

* EEPROM load: 40 pF and a sink that is constant above 1 V
CLOAD vout 0 40p
BLOAD vout 0 I = 10u*min(max(v(vout), 0), 1)

* Clamp of 1 kOhm that conducts only above the held level, so the pump rises freely and
* is then held. The output stays under vheld + held_above + 0.1 V, as in a closed loop, so this is no
* open-loop run.
VLEVEL level 0 pwl(0 {vheld+held_above} {thold} {vheld+held_above} {thold+0.5u} {vheld-held_below})
BCLAMP vout 0 I = max(v(vout) - v(level), 0) / 1k

.save v(vout) v(pen) i(vsense)

* gear without device bypass, as in the closed loop
.options method=gear klu
* Steps of at most 2 ns, as in pump_load; the edges still get the simulator's own short steps.
* Against 0.5 ns (CI runs of 16abd32 and 596f5d5) Voc moved under 1% and Rout up to 4.1% at the
* four corners, since Rout is 0.8 V over the difference of two held currents; the held pump
* took about 1.2 CPU minutes against 2.
.tran 2n {tstop} uic

* Start-up, first crossings of each level. Between two levels the pump's current is the
* charge of the 40 pF plus the sink.
.meas tran t_release when v(pen)={vddl/2} rise=1
.meas tran t0v5 when v(vout)=0.5 rise=1
.meas tran t1v5 when v(vout)=1.5 rise=1
.meas tran t2v5 when v(vout)=2.5 rise=1
.meas tran t3v5 when v(vout)=3.5 rise=1
.meas tran t4v5 when v(vout)=4.5 rise=1
.meas tran t5v5 when v(vout)=5.5 rise=1
.meas tran t6v5 when v(vout)=6.5 rise=1
.meas tran t7v5 when v(vout)=7.5 rise=1

* Ten whole cycles at the end of each plateau. The clamp conducts on the crests of the
* ripple only, so the mean output sits a little below its level; the halves of each window
* show whether it has settled.
.meas tran ihigh avg i(vsense) from={thigh} to={thold}
.meas tran vhigh avg v(vout) from={thigh} to={thold}
.meas tran vhigh_first avg v(vout) from={thigh} to={thigh+1u}
.meas tran vhigh_last avg v(vout) from={thigh+1u} to={thold}
.meas tran ilow avg i(vsense) from={tlow} to={tstop}
.meas tran vlow avg v(vout) from={tlow} to={tstop}
.meas tran vlow_first avg v(vout) from={tlow} to={tlow+1u}
.meas tran vlow_last avg v(vout) from={tlow+1u} to={tstop}

.control
set num_threads=1
.endc

.end
