core_noise: lna_core noise figure
*-------------------------------------------------------------------------------
* core_noise.sp
* Core noise figure from 0.3 to 3 GHz
*-------------------------------------------------------------------------------

*--- fixtures -------------------------------------------------------------------
* The ideal 2.0 V rail and the FAST source stand in for the regulator and
* control blocks. The load stays noisy at the bench temperature, which reads
* slightly pessimistic.
* The source resistor is made noiseless and its 290 K noise is added in the
* figure, because an instance temp= on a resistor shifts its noise temperature
* by 27 K in this ngspice.
.param vreg_nominal = {vref/0.6}
.param fast_low     = {0*vdd}
VREG   vreg   0      dc {vreg_nominal}
VFAST  fast   0      dc {fast_low}
VSRC   src    0      dc 0 ac 1
RSRC   src    rfin   50 noisy=0
CPADI  rfin   0      100f
RLOAD  rfout  0      50
CPADO  rfout  0      100f

XCORE  vreg   rfin   rfout  fast  0  lna_core

.control
noise v(rfout) vsrc dec 40 0.3g 3g
setplot noise1
let source_noise = 4*1.380649e-23*290*50
let nf_db = 10*log10(1 + inoise_spectrum^2/source_noise)
let nf_max = vecmax(nf_db)
echo "nf_max_db = $&nf_max"
.endc
.end
