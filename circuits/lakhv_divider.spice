* Lakhv capacitive divider with ratio trim, reset switches and RST level shifter

.subckt lakhv_divider VOUT TAP RST RTRIM0 RTRIM1 RTRIM2 RTRIM3 VDD VDDL VSS

* Every capacitor here is one stack: cap_mim_m3_1 (met3 to met4) under cap_mim_m3_2
* (met4 to met5), equal areas, TAP always on met5. C_top needs the stack for its 8.6 V,
* and C_bot and the trim use it too, so that a shift of either dielectric scales both arms
* alike and the ratio holds.

* C_top, 6 stacks of 10 x 10, 0.62 pF, VOUT on met3
XCT0A CTM0 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT0B TAP CTM0 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT1A CTM1 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT1B TAP CTM1 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT2A CTM2 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT2B TAP CTM2 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT3A CTM3 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT3B TAP CTM3 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT4A CTM4 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT4B TAP CTM4 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT5A CTM5 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT5B TAP CTM5 sky130_fd_pr__cap_mim_m3_2 w=10 l=10

* C_bot, 32 stacks of 10 x 10, VSS on met3
* 32 puts the trip near 7.97 V at trim code 9, with the comparator and its wire on TAP.
* The regulated mean sits about 35 mV above that trip, near 8.0 V at tt.
XCB0A CBM0 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB0B TAP CBM0 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB1A CBM1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB1B TAP CBM1 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB2A CBM2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB2B TAP CBM2 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB3A CBM3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB3B TAP CBM3 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB4A CBM4 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB4B TAP CBM4 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB5A CBM5 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB5B TAP CBM5 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB6A CBM6 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB6B TAP CBM6 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB7A CBM7 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB7B TAP CBM7 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB8A CBM8 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB8B TAP CBM8 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB9A CBM9 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB9B TAP CBM9 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB10A CBM10 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB10B TAP CBM10 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB11A CBM11 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB11B TAP CBM11 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB12A CBM12 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB12B TAP CBM12 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB13A CBM13 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB13B TAP CBM13 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB14A CBM14 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB14B TAP CBM14 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB15A CBM15 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB15B TAP CBM15 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB16A CBM16 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB16B TAP CBM16 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB17A CBM17 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB17B TAP CBM17 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB18A CBM18 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB18B TAP CBM18 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB19A CBM19 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB19B TAP CBM19 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB20A CBM20 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB20B TAP CBM20 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB21A CBM21 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB21B TAP CBM21 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB22A CBM22 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB22B TAP CBM22 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB23A CBM23 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB23B TAP CBM23 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB24A CBM24 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB24B TAP CBM24 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB25A CBM25 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB25B TAP CBM25 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB26A CBM26 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB26B TAP CBM26 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB27A CBM27 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB27B TAP CBM27 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB28A CBM28 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB28B TAP CBM28 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB29A CBM29 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB29B TAP CBM29 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB30A CBM30 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB30B TAP CBM30 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB31A CBM31 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB31B TAP CBM31 sky130_fd_pr__cap_mim_m3_2 w=10 l=10

* Ratio trim, bit b is 2^b unit stacks whose met3 plates join at TB<b>
* The 3.25 x 3.25 unit is 0.25% of the TAP capacitance. Its plate-edge term tracks
* the 10 x 10 units' only roughly, which costs about 7 mV at VOUT at mid code over the
* cap corners.
XCR0_0A CRM0_0 TB0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR0_0B TAP CRM0_0 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR1_0A CRM1_0 TB1 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR1_0B TAP CRM1_0 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR1_1A CRM1_1 TB1 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR1_1B TAP CRM1_1 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR2_0A CRM2_0 TB2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR2_0B TAP CRM2_0 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR2_1A CRM2_1 TB2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR2_1B TAP CRM2_1 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR2_2A CRM2_2 TB2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR2_2B TAP CRM2_2 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR2_3A CRM2_3 TB2 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR2_3B TAP CRM2_3 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_0A CRM3_0 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_0B TAP CRM3_0 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_1A CRM3_1 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_1B TAP CRM3_1 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_2A CRM3_2 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_2B TAP CRM3_2 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_3A CRM3_3 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_3B TAP CRM3_3 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_4A CRM3_4 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_4B TAP CRM3_4 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_5A CRM3_5 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_5B TAP CRM3_5 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_6A CRM3_6 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_6B TAP CRM3_6 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25
XCR3_7A CRM3_7 TB3 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
XCR3_7B TAP CRM3_7 sky130_fd_pr__cap_mim_m3_2 w=3.25 l=3.25

* Trim switches, narrow and long because they are static
* An off bit leaves TB<b> floating, and its leakage at 125 C is TAP's own through the stack.
* Beyond l=4 the drain junction, about 6 pA at ss_hot, is most of it.
XMR0 TB0 RTRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMR1 TB1 RTRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMR2 TB2 RTRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMR3 TB3 RTRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04

* Reset switch, narrow and long for little leakage on TAP
* l=2 leaks 22 pA at ff and 125 C where l=0.5 leaks 370 pA.
XMT TAP RSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.25 as=0.25 pd=2.04 ps=2.04

* Dummy of half the channel area on TAP, which takes back the charge that XMT injects
* at release. It is driven from RSTH through an inverter so that it turns on only after
* XMT is off. Its source shares XMT's drain diffusion, hence as=0.
XMTD TAP RSTHB TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0 pd=2.04 ps=0
XMDN RSTHB RSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMDP RSTHB RSTH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88

* VOUT discharge, drain on VOUT: off in run with 8.6 V from drain to gate, within the 10.5 V rating
* w=1 empties 40 pF from VDD in well under a microsecond
XMD VOUT RSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2

* RST complement on VDDL, 5 V devices because RST overshoots VDDL at its edges
XMIN RSTB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMIP RSTB RST VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.0 as=1.0 pd=4.56 ps=4.56

* Level shifter to VDD
* Wide NMOS against long, narrow PMOS, so that 1.6 V on the NMOS gates overturns the latch
* with ss devices at -40 C and VDD at 3.6 V on the PMOS.
XMLN1 LSB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMLN2 LS RSTB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMLP1 LSB LS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMLP2 LS LSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04

* Switch gate driver, RSTH = RST on VDD levels
* Sized for a few ns into the two switch gates
XMON RSTH LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMOP RSTH LSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.0 as=1.0 pd=4.56 ps=4.56

* Estimated wire loads, to be removed once the block is drawn
* TAP: met5 straps over 53 stacks. VOUT: C_top met3 plates to substrate. TB<b>: trim met3 plates.
Cw_TAP TAP VSS 20f
Cw_VOUT VOUT VSS 25f
Cw_TB0 TB0 VSS 1f
Cw_TB1 TB1 VSS 1.7f
Cw_TB2 TB2 VSS 3f
Cw_TB3 TB3 VSS 5.5f
Cw_RSTH RSTH VSS 5f
Cw_RSTHB RSTHB VSS 2f
Cw_LS LS VSS 1f
Cw_LSB LSB VSS 1f
Cw_RSTB RSTB VSS 1f

.ends lakhv_divider
