* lakhv_comp: clocked comparator with a 5-bit offset trim, bias and level shifters

* VDDL to VDD level shifter, OUT follows IN and OUTB is its complement
* The inputs reach only 1.6 V at ss_cold, so the pull-downs are wide against long cross-coupled loads.
* The input inverter is 5 V too. Its input comes from the controller, whose edges overshoot VDDL
* by about 20 mV, and at ff_cold VDDL is already at the 1.95 V rating of a 1.8 V gate.
.subckt lakhv_comp_shift IN OUT OUTB VDD VDDL VSS
* Its PMOS is 6 um because it has only VDDL less a 5 V threshold of drive at ss and -40 C. At 1.5 um, CAL took
* hundreds of ns to reach the 3.6 V side there, so the first decisions after calibration were lost.
XPI INB IN VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
XNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XNA OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XNB OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XPA OUTB OUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XPB OUT OUTB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
* estimated wire loads
Cw_inb INB VSS 1f
Cw_out OUT VSS 2f
Cw_outb OUTB VSS 2f
.ends lakhv_comp_shift

* 5 V inverter, small because every load here is a few gates
.subckt lakhv_comp_inv IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2
.ends lakhv_comp_inv

* 5 V keeper inverter of the hold latch, weak so that a set or clear pull-down overturns it
.subckt lakhv_comp_keep IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
.ends lakhv_comp_keep

* Bias and trim reference
* NB carries n Vt ln(8) / RB, about 1.8 uA at tt, so the pair's gm tracks 1 / RB.
* ND carries (VREF - Vgs) / RT, so the trim current tracks VREF / RT and the ratio
* of the two poly resistors sets the trim step over temperature.
.subckt lakhv_comp_bias VREF NB ND VDD VSS
* beta multiplier, weak inversion, ratio 8
XMB1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
XMB2 NP NB NBR VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 ad=96 as=96 pd=321.2 ps=321.2
XRB NBR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=46
* PMOS mirror, long for output resistance
XMP1 NB NP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMP2 NP NP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* start-up, pulls NP down until NB carries current
* Two 20 um pull-ups in series keep the start-up current near 1 uA.
XMS1 NX VSS NXM VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMS1B NXM VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.25 as=0.25 pd=2.04 ps=2.04
* strong enough to hold NX near 0 V against the pull-ups at every corner
XMS2 NX NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
XMS3 NP NX VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.6 as=0.6 pd=3.2 ps=3.2

* trim reference, native follower on VREF, about 2 uA, gate load only on VREF
XMF ND VREF NF VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
XRT NF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=415
* 2 x 90 um against the 2 um units sets the trim step near 0.87 mV. A step of 1 mV would
* leave the mean plus 4.5 sigma of the step over mismatch at 1.5 mV at ss_cold.
XMD ND ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=16 ad=54 as=54 pd=181.2 ps=181.2
XMD2 ND ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=16 ad=54 as=54 pd=181.2 ps=181.2

* estimated wire loads
Cw_nb NB VSS 20f
Cw_np NP VSS 10f
Cw_nd ND VSS 10f
Cw_nx NX VSS 2f
.ends lakhv_comp_bias

* one steered trim cell, current into D2 while the bit is 1 and into D1 otherwise
.subckt lakhv_comp_steer SRC BIT BITB D1 D2 VDD
XS2 D2 BITB SRC VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XS1 D1 BIT SRC VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
.ends lakhv_comp_steer

* Preamplifier, second gain stage and trim DAC
* INP on M1 pulls D1 down and lifts E1, so E1 above E2 means INP above INN.
.subckt lakhv_comp_preamp INP INN NB ND T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B E1 E2 VDD VSS
* first stage, native pair keeps 0.8 V for its tail at 1.2 V common mode
* 20 x 2 per side for matching, weak inversion for gm at 3.6 uA, and narrow so that
* the Miller charge of Cgd keeps TAP's load near 75 fF
XMT1 S1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 ad=48 as=48 pd=161.2 ps=161.2
XM1 D1 INP S1 VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
XM2 D2 INN S1 VSS sky130_fd_pr__nfet_05v0_nvt w=20 l=2 ad=12 as=12 pd=41.2 ps=41.2
* narrow long diode loads for a stage gain near 4
XML1 D1 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XML2 D2 D2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2

* Trim DAC, binary weighted, plus one fixed unit on D1 so that code 16 is balanced.
* Every unit is its own instance so that it draws its own mismatch. Units are 2 x 16,
* long and well into inversion, so that the mismatch of the LSB unit stays small against a step.
* At 1 x 16 the step's sigma was 14% of its mean at ss_cold, most of it at the major carries.
XMU0_0 U0 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU1_0 U1 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU1_1 U1 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU2_0 U2 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU2_1 U2 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU2_2 U2 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU2_3 U2 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_0 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_1 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_2 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_3 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_4 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_5 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_6 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU3_7 U3 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_0 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_1 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_2 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_3 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_4 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_5 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_6 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_7 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_8 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_9 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_10 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_11 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_12 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_13 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_14 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMU4_15 U4 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMUF D1 ND VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=1.2 as=1.2 pd=5.2 ps=5.2
XSW0 U0 T0 T0B D1 D2 VDD lakhv_comp_steer
XSW1 U1 T1 T1B D1 D2 VDD lakhv_comp_steer
XSW2 U2 T2 T2B D1 D2 VDD lakhv_comp_steer
XSW3 U3 T3 T3B D1 D2 VDD lakhv_comp_steer
XSW4 U4 T4 T4B D1 D2 VDD lakhv_comp_steer

* second stage, native pair at D1 and D2, small for speed
XMT2 S2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=24 as=24 pd=81.2 ps=81.2
XM3 E1 D1 S2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
XM4 E2 D2 S2 VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=6 as=6 pd=21.2 ps=21.2
* wider loads than the first stage, to keep E1 and E2 high enough for the latch pair
XML3 E1 E1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
XML4 E2 E2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2.4 as=2.4 pd=9.2 ps=9.2

* estimated wire loads
Cw_d1 D1 VSS 10f
Cw_d2 D2 VSS 10f
Cw_e1 E1 VSS 5f
Cw_e2 E2 VSS 5f
Cw_s1 S1 VSS 5f
Cw_s2 S2 VSS 5f
.ends lakhv_comp_preamp

.subckt lakhv_comp TAP VREF REF CAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK EN CMP VDD VDDL VSS

* bias and trim reference on VREF, whatever level REF is at
XBIAS VREF NB ND VDD VSS lakhv_comp_bias

* input select, INP on REF while CAL is 1 and on TAP otherwise
* Minimum width, because every n+ junction on INP and TAP leaks into the held divider
* (about 9 pA each at ff and 125 C). The two switches share the INP diffusion, so XSREF's
* INP side has no area and INP carries only XSTAP's junction. XSREF's own sits on REF.
XSREF REF CALH INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0 pd=2.04 ps=0
XSTAP TAP CALB INP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

XPRE INP REF NB ND T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B E1 E2 VDD VSS lakhv_comp_preamp

* clock, the latch evaluates while CLK is low
XSCK CLK CKH CKHB VDD VDDL VSS lakhv_comp_shift
XICK1 CKH CKB VDD VSS lakhv_comp_inv
XICK2 CKB CK VDD VSS lakhv_comp_inv
XICK3 CK EVAL VDD VSS lakhv_comp_inv

* regenerative latch, OUT1 falls when E1 is above E2
XMLT LT EVAL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMI1 X1 E1 LT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMI2 X2 E2 LT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
XMC1 OUT1 OUT2 X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMC2 OUT2 OUT1 X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMPC1 OUT1 OUT2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMPC2 OUT2 OUT1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMR1 OUT1 EVAL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMR2 OUT2 EVAL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMR3 X1 EVAL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMR4 X2 EVAL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* hold the decision through the reset half
* Equal inverters load OUT1 and OUT2. A latch gate straight on them would load them by its
* own state and give the comparator about 2 mV of hysteresis.
* The latch has no series pull-ups, because their middle node floats and gets kicked up to
* 0.38 V above VDD (ff_cold), which forward-biases its p+ junctions. Keepers and pull-downs instead.
XIO1 OUT1 SET VDD VSS lakhv_comp_inv
XIO2 OUT2 CLR VDD VSS lakhv_comp_inv
XKQ QB Q VDD VSS lakhv_comp_keep
XKQB Q QB VDD VSS lakhv_comp_keep
XMSET QB SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2
XMCLR Q CLR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.9 as=0.9 pd=4.2 ps=4.2

* outputs, EN on VDD, CMP through two 5 V inverters on VDDL
* A 3.6 V edge of ABOVE kicks CMPB about 0.25 V past the VDDL rails, so no 1.8 V gate sits on it.
XIEN1 Q ENB VDD VSS lakhv_comp_inv
XIEN2 ENB ABOVE VDD VSS lakhv_comp_inv
XIEN3 ABOVE EN VDD VSS lakhv_comp_inv
XMDP CMPB ABOVE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMDN CMPB ABOVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
* CMP drives the controller and its wire, from 1.6 V at ss_cold
XMCP CMP CMPB VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMCN CMP CMPB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* calibration select and trim bits
XSCAL CAL CALH CALB VDD VDDL VSS lakhv_comp_shift
XST0 TRIM0 T0 T0B VDD VDDL VSS lakhv_comp_shift
XST1 TRIM1 T1 T1B VDD VDDL VSS lakhv_comp_shift
XST2 TRIM2 T2 T2B VDD VDDL VSS lakhv_comp_shift
XST3 TRIM3 T3 T3B VDD VDDL VSS lakhv_comp_shift
XST4 TRIM4 T4 T4B VDD VDDL VSS lakhv_comp_shift

* estimated wire loads
Cw_inp INP VSS 10f
Cw_eval EVAL VSS 5f
Cw_out1 OUT1 VSS 3f
Cw_out2 OUT2 VSS 3f
Cw_set SET VSS 3f
Cw_clr CLR VSS 3f
Cw_q Q VSS 3f
Cw_qb QB VSS 3f
Cw_en EN VSS 5f
Cw_cmp CMP VSS 5f
.ends lakhv_comp
