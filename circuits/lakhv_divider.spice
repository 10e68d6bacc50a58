* Lakhv capacitive divider with ratio trim, T reset switch, VOUT discharge and level shifters

.subckt lakhv_divider VOUT TAP REF RST DIS RTRIM0 RTRIM1 RTRIM2 RTRIM3 VDD VDDL VSS

* Every capacitor here is one stack: cap_mim_m3_1 (met3 to met4) under cap_mim_m3_2
* (met4 to met5), equal areas, TAP always on met5. C_top needs the stack for its 9.7 V,
* and C_bot and the trim use it too, so that a shift of either dielectric scales both arms
* alike and the ratio holds.

* C_top, 24 stacks of 10 x 10, VOUT on met3
* TAP's leakage at 125 C comes from the junctions left on it, and the loop holds TAP at REF,
* so VOUT drifts by I / C_top in the hold. 24 stacks keep that near 15 mV/ms at ff, 2.7 V
* and 125 C, where 18 gave 20 mV/ms.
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
XCT6A CTM6 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT6B TAP CTM6 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT7A CTM7 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT7B TAP CTM7 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT8A CTM8 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT8B TAP CTM8 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT9A CTM9 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT9B TAP CTM9 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT10A CTM10 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT10B TAP CTM10 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT11A CTM11 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT11B TAP CTM11 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT12A CTM12 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT12B TAP CTM12 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT13A CTM13 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT13B TAP CTM13 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT14A CTM14 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT14B TAP CTM14 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT15A CTM15 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT15B TAP CTM15 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT16A CTM16 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT16B TAP CTM16 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT17A CTM17 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT17B TAP CTM17 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT18A CTM18 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT18B TAP CTM18 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT19A CTM19 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT19B TAP CTM19 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT20A CTM20 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT20B TAP CTM20 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT21A CTM21 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT21B TAP CTM21 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT22A CTM22 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT22B TAP CTM22 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCT23A CTM23 VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT23B TAP CTM23 sky130_fd_pr__cap_mim_m3_2 w=10 l=10

* C_bot, 149 stacks of 10 x 10, VSS on met3
* 149 puts the trip near 7.96 V at LEVEL 10 and trim code 9, with the comparator and its
* wire on TAP. The regulated mean sits 23 mV above that trip, so the typical ratio code is
* 10, one unit (about 0.28%, 21 mV) higher: trip 7.979 V (divider, tt) and mean 8.003 V
* (hvgen, tt).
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
XCB32A CBM32 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB32B TAP CBM32 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB33A CBM33 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB33B TAP CBM33 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB34A CBM34 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB34B TAP CBM34 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB35A CBM35 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB35B TAP CBM35 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB36A CBM36 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB36B TAP CBM36 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB37A CBM37 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB37B TAP CBM37 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB38A CBM38 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB38B TAP CBM38 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB39A CBM39 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB39B TAP CBM39 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB40A CBM40 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB40B TAP CBM40 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB41A CBM41 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB41B TAP CBM41 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB42A CBM42 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB42B TAP CBM42 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB43A CBM43 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB43B TAP CBM43 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB44A CBM44 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB44B TAP CBM44 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB45A CBM45 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB45B TAP CBM45 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB46A CBM46 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB46B TAP CBM46 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB47A CBM47 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB47B TAP CBM47 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB48A CBM48 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB48B TAP CBM48 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB49A CBM49 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB49B TAP CBM49 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB50A CBM50 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB50B TAP CBM50 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB51A CBM51 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB51B TAP CBM51 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB52A CBM52 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB52B TAP CBM52 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB53A CBM53 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB53B TAP CBM53 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB54A CBM54 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB54B TAP CBM54 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB55A CBM55 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB55B TAP CBM55 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB56A CBM56 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB56B TAP CBM56 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB57A CBM57 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB57B TAP CBM57 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB58A CBM58 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB58B TAP CBM58 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB59A CBM59 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB59B TAP CBM59 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB60A CBM60 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB60B TAP CBM60 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB61A CBM61 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB61B TAP CBM61 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB62A CBM62 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB62B TAP CBM62 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB63A CBM63 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB63B TAP CBM63 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB64A CBM64 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB64B TAP CBM64 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB65A CBM65 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB65B TAP CBM65 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB66A CBM66 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB66B TAP CBM66 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB67A CBM67 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB67B TAP CBM67 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB68A CBM68 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB68B TAP CBM68 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB69A CBM69 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB69B TAP CBM69 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB70A CBM70 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB70B TAP CBM70 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB71A CBM71 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB71B TAP CBM71 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB72A CBM72 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB72B TAP CBM72 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB73A CBM73 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB73B TAP CBM73 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB74A CBM74 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB74B TAP CBM74 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB75A CBM75 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB75B TAP CBM75 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB76A CBM76 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB76B TAP CBM76 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB77A CBM77 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB77B TAP CBM77 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB78A CBM78 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB78B TAP CBM78 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB79A CBM79 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB79B TAP CBM79 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB80A CBM80 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB80B TAP CBM80 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB81A CBM81 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB81B TAP CBM81 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB82A CBM82 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB82B TAP CBM82 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB83A CBM83 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB83B TAP CBM83 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB84A CBM84 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB84B TAP CBM84 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB85A CBM85 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB85B TAP CBM85 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB86A CBM86 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB86B TAP CBM86 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB87A CBM87 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB87B TAP CBM87 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB88A CBM88 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB88B TAP CBM88 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB89A CBM89 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB89B TAP CBM89 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB90A CBM90 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB90B TAP CBM90 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB91A CBM91 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB91B TAP CBM91 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB92A CBM92 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB92B TAP CBM92 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB93A CBM93 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB93B TAP CBM93 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB94A CBM94 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB94B TAP CBM94 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB95A CBM95 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB95B TAP CBM95 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB96A CBM96 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB96B TAP CBM96 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB97A CBM97 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB97B TAP CBM97 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB98A CBM98 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB98B TAP CBM98 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB99A CBM99 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB99B TAP CBM99 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB100A CBM100 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB100B TAP CBM100 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB101A CBM101 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB101B TAP CBM101 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB102A CBM102 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB102B TAP CBM102 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB103A CBM103 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB103B TAP CBM103 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB104A CBM104 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB104B TAP CBM104 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB105A CBM105 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB105B TAP CBM105 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB106A CBM106 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB106B TAP CBM106 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB107A CBM107 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB107B TAP CBM107 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB108A CBM108 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB108B TAP CBM108 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB109A CBM109 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB109B TAP CBM109 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB110A CBM110 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB110B TAP CBM110 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB111A CBM111 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB111B TAP CBM111 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB112A CBM112 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB112B TAP CBM112 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB113A CBM113 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB113B TAP CBM113 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB114A CBM114 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB114B TAP CBM114 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB115A CBM115 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB115B TAP CBM115 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB116A CBM116 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB116B TAP CBM116 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB117A CBM117 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB117B TAP CBM117 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB118A CBM118 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB118B TAP CBM118 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB119A CBM119 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB119B TAP CBM119 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB120A CBM120 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB120B TAP CBM120 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB121A CBM121 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB121B TAP CBM121 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB122A CBM122 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB122B TAP CBM122 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB123A CBM123 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB123B TAP CBM123 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB124A CBM124 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB124B TAP CBM124 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB125A CBM125 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB125B TAP CBM125 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB126A CBM126 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB126B TAP CBM126 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB127A CBM127 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB127B TAP CBM127 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB128A CBM128 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB128B TAP CBM128 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB129A CBM129 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB129B TAP CBM129 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB130A CBM130 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB130B TAP CBM130 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB131A CBM131 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB131B TAP CBM131 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB132A CBM132 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB132B TAP CBM132 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB133A CBM133 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB133B TAP CBM133 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB134A CBM134 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB134B TAP CBM134 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB135A CBM135 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB135B TAP CBM135 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB136A CBM136 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB136B TAP CBM136 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB137A CBM137 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB137B TAP CBM137 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB138A CBM138 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB138B TAP CBM138 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB139A CBM139 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB139B TAP CBM139 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB140A CBM140 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB140B TAP CBM140 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB141A CBM141 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB141B TAP CBM141 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB142A CBM142 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB142B TAP CBM142 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB143A CBM143 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB143B TAP CBM143 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB144A CBM144 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB144B TAP CBM144 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB145A CBM145 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB145B TAP CBM145 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB146A CBM146 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB146B TAP CBM146 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB147A CBM147 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB147B TAP CBM147 sky130_fd_pr__cap_mim_m3_2 w=10 l=10
XCB148A CBM148 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB148B TAP CBM148 sky130_fd_pr__cap_mim_m3_2 w=10 l=10

* Ratio trim, bit b is 2^b unit stacks whose met3 plates join at TB<b>
* The 7.07 x 7.07 unit is about 0.28% of the TAP capacitance. Its edge term tracks the
* 10 x 10 units' only roughly, which costs a few mV at VOUT at mid code over the cap corners.
XCR0_0A CRM0_0 TB0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR0_0B TAP CRM0_0 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR1_0A CRM1_0 TB1 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR1_0B TAP CRM1_0 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR1_1A CRM1_1 TB1 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR1_1B TAP CRM1_1 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR2_0A CRM2_0 TB2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR2_0B TAP CRM2_0 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR2_1A CRM2_1 TB2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR2_1B TAP CRM2_1 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR2_2A CRM2_2 TB2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR2_2B TAP CRM2_2 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR2_3A CRM2_3 TB2 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR2_3B TAP CRM2_3 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_0A CRM3_0 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_0B TAP CRM3_0 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_1A CRM3_1 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_1B TAP CRM3_1 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_2A CRM3_2 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_2B TAP CRM3_2 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_3A CRM3_3 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_3B TAP CRM3_3 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_4A CRM3_4 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_4B TAP CRM3_4 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_5A CRM3_5 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_5B TAP CRM3_5 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_6A CRM3_6 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_6B TAP CRM3_6 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07
XCR3_7A CRM3_7 TB3 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XCR3_7B TAP CRM3_7 sky130_fd_pr__cap_mim_m3_2 w=7.07 l=7.07

* Trim switches, narrow and long because they are static
* An off bit leaves TB<b> floating, and its leakage at 125 C is TAP's own through the stack.
* Beyond l=4 the drain junction, about 6 pA at ss_hot, is most of it. Tying an off plate to
* TAP through a switch was tried and leaked more, since each bit then puts a junction and a
* channel straight on TAP.
XMR0 TB0 RTRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMR1 TB1 RTRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMR2 TB2 RTRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMR3 TB3 RTRIM3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.25 as=0.25 pd=2.04 ps=2.04

* Reset switch as a T, TAP to M to VSS, both halves on RSTH
* In the hold XMTM ties M to REF, so XMT1 has only the loop's error across it and the
* channel leakage of the T comes from REF. Only XMT1's drain junction is left on TAP.
XMT1 TAP RSTH M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMT2 M RSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMTM M TIE REF VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* Dummy of half XMT1's channel on TAP, which takes back the charge that XMT1 puts on TAP
* at release. It sits in one diffusion stripe between XMT1's drain and the comparator's
* input switch, so both its terminals are merged into theirs and it has no junction (ad=0 as=0).
XMTD TAP RSTHB TAP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0 as=0 pd=0 ps=0
XMDN RSTHB RSTH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMDP RSTHB RSTH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88

* Middle-node tie, break-before-make against RSTH
* TIE must rise only after RSTH has turned XMT1 and XMT2 off, or REF is shorted to VSS
* through XMTM and XMT2 and M drags TAP. The long PMOS delays TIE's rise by several ns,
* and the wide NMOS drops it at once when RST rises again.
XMKN TIEB RSTHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMKP TIEB RSTHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMEN TIE TIEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMEP TIE TIEB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.25 as=0.25 pd=2.04 ps=2.04

* VOUT discharge in reset, drain on VOUT: off in run with 9.7 V from drain to gate, within
* the 10.5 V rating. w=1 empties 40 pF from VDD in well under a microsecond.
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
* Sized for a few ns into the switch gates
XMON RSTH LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88
XMOP RSTH LSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.0 as=1.0 pd=4.56 ps=4.56

* VOUT discharge on DIS, for a lower level
* Long and narrow so that it works as a current sink of a few uA with its gate at VDD.
* l=13.5 gives 3.4 uA at ss, 2.7 V, 125 C and 8.0 V, so a 3 V fall on 42 pF fits in 40 us,
* and 17.8 uA at ff, 3.6 V, -40 C and 9.0 V. Off, it has up to 9.7 V from drain to gate.
XMX VOUT DISH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=13.5 ad=0.25 as=0.25 pd=2.04 ps=2.04

* DIS complement and level shifter to VDD, as for RST
XMXIN DISB DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMXIP DISB DIS VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=1.0 as=1.0 pd=4.56 ps=4.56
XMXN1 XSB DIS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMXN2 XS DISB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMXP1 XSB XS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMXP2 XS XSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMXON DISH XSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.25 as=0.25 pd=2.04 ps=2.04
XMXOP DISH XSB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.5 as=0.5 pd=2.88 ps=2.88

* Estimated wire loads, to be removed once the block is drawn
* TAP: met5 straps over 188 stacks. VOUT: C_top met3 plates to substrate. TB<b>: trim met3 plates.
Cw_TAP TAP VSS 71f
Cw_VOUT VOUT VSS 100f
Cw_TB0 TB0 VSS 4.5f
Cw_TB1 TB1 VSS 7.7f
Cw_TB2 TB2 VSS 14f
Cw_TB3 TB3 VSS 25f
Cw_M M VSS 1f
Cw_RSTH RSTH VSS 5f
Cw_RSTHB RSTHB VSS 2f
Cw_TIE TIE VSS 2f
Cw_LS LS VSS 1f
Cw_LSB LSB VSS 1f
Cw_RSTB RSTB VSS 1f
Cw_DISH DISH VSS 2f
Cw_XS XS VSS 1f
Cw_XSB XSB VSS 1f
Cw_DISB DISB VSS 1f

.ends lakhv_divider
