core_sp: lna_core operating point and two-port S-parameters
*-------------------------------------------------------------------------------
* core_sp.sp
* Core S-parameters and settled headroom
*-------------------------------------------------------------------------------

*--- fixtures -------------------------------------------------------------------
* The ideal 2.0 V rail and the FAST source stand in for the regulator and
* control blocks. The pad capacitors are bench fixtures too.
.param vreg_nominal = {vref/0.6}
.param fast_low     = {0*vdd}
VREG   vreg   0      dc {vreg_nominal}
VFAST  fast   0      dc {fast_low}
VP1    rfin   0      dc 0 ac 1 portnum 1 z0 50
VP2    rfout  0      dc 0 ac 1 portnum 2 z0 50
CPADI  rfin   0      100f
CPADO  rfout  0      100f

XCORE  vreg   rfin   rfout  fast  0  lna_core

.control
op

*--- settled headroom ----------------------------------------------------------
let vce = vector(11)
let vce[0] = v(xcore.e1c)
let vce[1] = v(xcore.c1) - v(xcore.e1c)
let vce[2] = v(xcore.c2) - v(xcore.ve2)
let vce[3] = v(xcore.repc)
let vce[4] = v(vreg) - v(xcore.c1)
let vce[5] = v(xcore.hold)
let vce[6] = v(xcore.na)
let vce[7] = v(xcore.pg) - v(xcore.ne)
let vce[8] = v(xcore.ve2) - v(xcore.se1)
let vce[9] = v(xcore.ve2) - v(xcore.se2)
let vce[10] = v(xcore.sr) - v(xcore.ser)
let vce_max = vecmax(vce)
let ivreg_ma = -i(vreg)*1e3
echo "vce_max_v = $&vce_max"
echo "ivreg_ma = $&ivreg_ma"

*--- S-parameters ---------------------------------------------------------------
sp dec 40 100meg 10g
let s21db = db(s_2_1)
let s11db = db(s_1_1)
meas sp s21_min_db min s21db from=0.3g to=3g
meas sp s11_max_db max s11db from=0.3g to=3g
meas sp s21_1g_db find s21db at=1g
.endc
.end
