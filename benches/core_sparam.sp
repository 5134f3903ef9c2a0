* core_sparam: S-parameters of the feedback pair alone from a regulated rail
*-------------------------------------------------------------------------------
* core_sparam.sp
* Core S-parameters from the regulated rail
*-------------------------------------------------------------------------------

*--- fixture -------------------------------------------------------------------
* {vdd} is VREG here. FAST is held low, its level when the macro is awake.
VREG   vreg   0      dc {vdd}
VFAST  fast   0      dc 0
VP1    rfin   0      dc 0 ac 1 portnum 1 z0 50
CPADI  rfin   0      100f
VP2    rfout  0      dc 0 ac 1 portnum 2 z0 50
CPADO  rfout  0      100f
XCORE  vreg   rfin   rfout  fast  0  lna_core

* A copy of the c1 clamp at 25 uA, its knee current, for the knee's depth
* below c1
IKNEE  vreg   knee   25u
XQKNEE knee   knee   0      0      npn13G2  Nx=4

.include $ROOT/benches/core_settled.inc

.control
op
let ivreg_ma = -i(vreg)*1e3
echo "ivreg_ma = $&ivreg_ma"
let knee_below_c1_v = v(xcore.c1) - v(xcore.clb) + v(knee)
echo "knee_below_c1_v = $&knee_below_c1_v"

sp dec 40 100meg 10g
let s21db = db(s_2_1)
let s11db = db(s_1_1)
let s22db = db(s_2_2)
meas sp s21_min_db min s21db from=0.3g to=3g
meas sp s11_max_db max s11db from=0.3g to=3g
meas sp s22_max_db max s22db from=0.3g to=3g
meas sp s21_1g_db find s21db at=1g
.endc
.end
