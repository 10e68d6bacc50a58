Lakhv divider: VOUT discharge current on DIS

.param ref=1.066667

* supplies from 0 V
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddl vddl 0 pwl(0 0 1u {vddl})

* ratio trim at code 10, RST released at 2 us
Vrt0 rtrim0 0 0
Vrt1 rtrim1 0 pwl(0 0 1u {vdd})
Vrt2 rtrim2 0 0
Vrt3 rtrim3 0 pwl(0 0 1u {vdd})
Vrst rst_drive 0 pwl(0 0 1u {vddl} 2u {vddl} 2.001u 0)
Rrst rst_drive rst 1k

* REF as the level string gives it at its worst tap
Vlevel ref_drive 0 pwl(0 0 1u {ref})
Rlevel ref_drive ref 270k
Xcref ref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* DIS from the logic, on from 10 us
Vdis dis_drive 0 pwl(0 0 10u 0 10.001u {vddl})
Rdis dis_drive dis 1k

* VOUT held through 100 Ohm: 8.0 V from 3 us, 9.0 V from 20 us, 9.7 V from 30 us
Vout vout_drive 0 pwl(0 0 2.5u 0 3u 8 20u 8 20.5u 9 30u 9 30.5u 9.7)
Rout vout_drive vout 100

Xdut vout tap ref rst dis rtrim0 rtrim1 rtrim2 rtrim3 vdd vddl 0 lakhv_divider

.control
set num_threads=1
save i(vout) v(vout)
tran 10n 40u 0 10n uic

* current into VOUT, off and on at 8.0 V, on at 9.0 V and 9.7 V
meas tran i_off avg i(vout) from=8u to=10u
meas tran i_8v avg i(vout) from=17u to=20u
meas tran i_9v avg i(vout) from=27u to=30u
meas tran i_9v7 avg i(vout) from=37u to=40u
let idis_8v_ua = (i_off - i_8v) * 1e6
let idis_9v_ua = (i_off - i_9v) * 1e6
let idis_9v7_ua = (i_off - i_9v7) * 1e6
let idis_low_ua = idis_8v_ua
if idis_9v_ua lt idis_low_ua
  let idis_low_ua = idis_9v_ua
end
let idis_high_ua = idis_8v_ua
if idis_9v_ua gt idis_high_ua
  let idis_high_ua = idis_9v_ua
end
print idis_8v_ua idis_9v_ua idis_9v7_ua idis_low_ua idis_high_ua
.endc

.end
