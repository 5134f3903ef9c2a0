core_ripple: lna_core rejection of VREG ripple at RFOUT
*-------------------------------------------------------------------------------
* core_ripple.sp
* Core VREG to RFOUT rejection
*-------------------------------------------------------------------------------

*--- fixtures -------------------------------------------------------------------
* The ideal 2.0 V rail carries the ripple and stands in for the regulator. The
* FAST source and the pad capacitors are bench fixtures too.
.param vreg_nominal = {vref/0.6}
.param fast_low     = {0*vdd}
VREG   vreg   0      dc {vreg_nominal} ac 1
VFAST  fast   0      dc {fast_low}
RSRC   rfin   0      50
CPADI  rfin   0      100f
RLOAD  rfout  0      50
CPADO  rfout  0      100f

XCORE  vreg   rfin   rfout  fast  0  lna_core

.control
ac dec 20 1meg 100meg
let rejection = -db(v(rfout)/v(vreg))
let rejection_min = vecmin(rejection)
echo "core_rejection_min_db = $&rejection_min"
.endc
.end
