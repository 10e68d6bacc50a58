* lakhv_clkdrv: VCLK rail, level shifters, cycle gating and two-phase drivers of the pump

* gates on the VDD side (5 V devices)
.subckt lakhv_clkdrv_inv a y vhi vss wn=1 wp=2 l=0.5
XP y a vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={0.6*wp} as={0.6*wp} pd={2*wp+1.2} ps={2*wp+1.2}
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={0.6*wn} as={0.6*wn} pd={2*wn+1.2} ps={2*wn+1.2}
.ends lakhv_clkdrv_inv

.subckt lakhv_clkdrv_nand2 a b y vhi vss wn=2 wp=2
XPA y a vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.6*wp} as={0.6*wp} pd={2*wp+1.2} ps={2*wp+1.2}
XPB y b vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.6*wp} as={0.6*wp} pd={2*wp+1.2} ps={2*wp+1.2}
XNA y a mid vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.6*wn} as={0.6*wn} pd={2*wn+1.2} ps={2*wn+1.2}
XNB mid b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.6*wn} as={0.6*wn} pd={2*wn+1.2} ps={2*wn+1.2}
.ends lakhv_clkdrv_nand2

.subckt lakhv_clkdrv_nor2 a b y vhi vss wn=1 wp=4
XPA mid a vhi vhi sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.6*wp} as={0.6*wp} pd={2*wp+1.2} ps={2*wp+1.2}
XPB y b mid vhi sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.6*wp} as={0.6*wp} pd={2*wp+1.2} ps={2*wp+1.2}
XNA y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.6*wn} as={0.6*wn} pd={2*wn+1.2} ps={2*wn+1.2}
XNB y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.6*wn} as={0.6*wn} pd={2*wn+1.2} ps={2*wn+1.2}
.ends lakhv_clkdrv_nor2

* D latch, transparent while g is high
.subckt lakhv_clkdrv_latch d g q vhi vss
Xdb d db vhi vss lakhv_clkdrv_inv
Xs d g s vhi vss lakhv_clkdrv_nand2
Xr db g r vhi vss lakhv_clkdrv_nand2
Xq s qb q vhi vss lakhv_clkdrv_nand2
Xqb r q qb vhi vss lakhv_clkdrv_nand2
.ends lakhv_clkdrv_latch

* VDDL to VDD level shifter
* The inputs only reach 1.6 V at ss_cold, so the 6/0.5 pull-downs are sized to beat the
* 1/1 cross-coupled loads by several times there.
* The input inverter is 5 V too, because the logic's edges overshoot VDDL, which is already at
* the 1.95 V rating of a 1.8 V gate at ff_cold. 2/0.5 drives the 6 um gate of XNB from 1.6 V.
.subckt lakhv_clkdrv_shift in out vdd vddl vss
XPI inb in vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNI inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
XNA hb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XNB h inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XPA hb h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
XPB h hb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
Xo hb out vdd vss lakhv_clkdrv_inv wn=2 wp=4
.ends lakhv_clkdrv_shift

.subckt lakhv_clkdrv CLK EN PEN VREF PHI1 PHI2 ENB VDD VDDL VSS

* input level shifters
* ENB drives only the header gate, so 2/4 is plenty.
Xlsc CLK ck VDD VDDL VSS lakhv_clkdrv_shift
Xlsp PEN penh VDD VDDL VSS lakhv_clkdrv_shift
Xckb ck ckb VDD VSS lakhv_clkdrv_inv wn=2 wp=4
Xenb penh ENB VDD VSS lakhv_clkdrv_inv wn=2 wp=4

* latch clock, late enough that the gated phases never see a latch output move
* EN and PEN both change after a falling edge (the comparator decides there and the controller
* launches PEN there), so the latch closing a few inverter delays after the rising edge keeps
* about half a period from PEN either side (bench release).
Xd1 ck k1 VDD VSS lakhv_clkdrv_inv
Xd2 k1 k2 VDD VSS lakhv_clkdrv_inv
Xd3 k2 k3 VDD VSS lakhv_clkdrv_inv
Xd4 k3 ckd VDD VSS lakhv_clkdrv_inv
Xd5 ckd ckdb VDD VSS lakhv_clkdrv_inv

* whole-cycle gating
* The latch holds EN and PEN from the rising edge through the CLK-high half. A skipped cycle
* keeps PHI2 high and PHI1 low, the state that ends every running cycle, so the pump sees no
* edge at all while idle. Resting with both phases low would leave every switch leaking
* backwards and cost about 0.15 V of VOUT at the end of each burst.
Xreq EN penh reqb VDD VSS lakhv_clkdrv_nand2
Xreqi reqb req VDD VSS lakhv_clkdrv_inv
Xmaster req ckdb runa VDD VSS lakhv_clkdrv_latch
Xgata ck runa ain_b VDD VSS lakhv_clkdrv_nand2
Xaini ain_b ain VDD VSS lakhv_clkdrv_inv
Xbini ain bin VDD VSS lakhv_clkdrv_inv

* non-overlap
* Each stage of the pre-driver grows by about five, up to the 1 pF of the output pair.
Xnol1 ain off2 x1 VDD VSS lakhv_clkdrv_nand2 wn=3 wp=3
Xnol2 bin off1 x2 VDD VSS lakhv_clkdrv_nand2 wn=3 wp=3
Xb1a x1 y1 VDD VSS lakhv_clkdrv_inv wn=5 wp=10
Xb1b y1 dr1 VDD VSS lakhv_clkdrv_inv wn=24 wp=48
Xb2a x2 y2 VDD VSS lakhv_clkdrv_inv wn=5 wp=10
Xb2b y2 dr2 VDD VSS lakhv_clkdrv_inv wn=24 wp=48

* Each phase may rise only once the other's driver input has turned. The gap is kept to about
* a nanosecond because while both phases are low every switch of the pump leaks backwards.
* Four minimum inverters at L = 1 set it.
Xf1a dr1 f1a VDD VSS lakhv_clkdrv_inv l=1
Xf1b f1a f1b VDD VSS lakhv_clkdrv_inv l=1
Xf1c f1b f1c VDD VSS lakhv_clkdrv_inv l=1
Xf1d f1c off1 VDD VSS lakhv_clkdrv_inv l=1
Xf2a dr2 f2a VDD VSS lakhv_clkdrv_inv l=1
Xf2b f2a f2b VDD VSS lakhv_clkdrv_inv l=1
Xf2c f2b f2c VDD VSS lakhv_clkdrv_inv l=1
Xf2d f2c off2 VDD VSS lakhv_clkdrv_inv l=1

* phase drivers on VCLK
* The 150/0.5 pull-downs turn a phase off within the short gap even into 20 pF. The
* 200/0.5 pull-ups see only VCLK of drive and carry the transfer current of the pump.
XPD1 PHI1 dr1 vclk vclk sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=120 as=120 pd=401.2 ps=401.2
XND1 PHI1 dr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=90 as=90 pd=301.2 ps=301.2
XPD2 PHI2 dr2 vclk vclk sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=120 as=120 pd=401.2 ps=401.2
XND2 PHI2 dr2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 ad=90 as=90 pd=301.2 ps=301.2

* doubler phases, free-running on CLK
* minimum gates
Xda ckb dbd da VDD VSS lakhv_clkdrv_nor2
Xdb ck dad db VDD VSS lakhv_clkdrv_nor2
Xdai da dab VDD VSS lakhv_clkdrv_inv
Xdad dab dad VDD VSS lakhv_clkdrv_inv
Xdbi db dbb VDD VSS lakhv_clkdrv_inv
Xdbd dbb dbd VDD VSS lakhv_clkdrv_inv

* VREF filter
* The doubler draws its charge from a local reservoir, so its kicks stay off the comparator's
* VREF. About 20 kOhm and 4 pF, while the mean draw is well under 1 uA.
XRF VREF vrefl VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCF vrefl VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* VREF doubler
* The switches carry only the refresh of the hold node, so they are near minimum. XQ1 is a
* native so that it still conducts with its gate at VDD and its source at VREF.
XQ1 top da vrefl VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9 ad=1.2 as=1.2 pd=5.2 ps=5.2
XQ2 bot da VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XQ3 vrefl db bot VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=10.4 ps=10.4
XQ4 hold dbb top VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
* A third of the hold charge moves each cycle, so VCLK settles well inside the 32 settle cycles.
XCD top bot sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* VCLK follower, reservoir and bleed
* VCLK sits one native Vgs below 2 VREF, which also keeps it under 2.75 V at every corner.
* 100/1 keeps that Vgs near its threshold up to the peak phase current. The 30 pF reservoir
* holds the droop at a phase edge to about 0.2 V, and the 400 kOhm bleed (5 uA) keeps the
* follower biased while cycles are skipped.
XMF VDD hold vclk VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=1 ad=60 as=60 pd=201.2 ps=201.2
XCV vclk VSS sky130_fd_pr__cap_mim_m3_1 w=122 l=122
XRB vclk VSS VSS sky130_fd_pr__res_high_po w=0.35 l=420

* estimated bottom-plate capacitance, 3% of each MIM
Cbp_d bot VSS 60f

* estimated wire loads
Cw_ck ck VSS 20f
Cw_ckb ckb VSS 20f
Cw_dr1 dr1 VSS 50f
Cw_dr2 dr2 VSS 50f
Cw_phi1 PHI1 VSS 100f
Cw_phi2 PHI2 VSS 100f
Cw_vclk vclk VSS 200f
Cw_hold hold VSS 10f
Cw_top top VSS 10f
Cw_enb ENB VSS 20f

.ends lakhv_clkdrv
