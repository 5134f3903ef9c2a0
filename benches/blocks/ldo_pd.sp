Regulator power-down current
*-------------------------------------------------------------------------------
* ldo_pd.sp
* Current from VDD33 after ENA falls, averaged once settled
*-------------------------------------------------------------------------------

*--- supplies and controls ------------------------------------------------------
VDD   vdd  0  {vdd}
VREF  vref 0  {vref}
VENA  ena  0  PWL(0 {vdd} 300n {vdd} 301n 0)
VPRE  pre  0  0

*--- regulator ------------------------------------------------------------------
XEA   vdd fb vref gate ena pre 0  ldo_error_amp
XOUT  vdd gate vreg fb ena pre 0  ldo_output_stage

*--- core stand-in --------------------------------------------------------------
* lna_core draws about 6.7 mA at 2.0 V. A resistor and a few pF model it here.
RCORE vreg 0  300
CCORE vreg 0  5p

* Regulate first, then turn off at 300 ns. The figure comes from a transient so
* that a failed operating point cannot stand in for it.
.nodeset v(vreg)=2.0 v(fb)=1.2
.options method=gear reltol=1e-4
.tran 1n 3u

.control
set num_threads=1
run
let idd = -i(VDD)
let vr = v(vreg)
meas tran ipd avg idd from=2u to=3u
meas tran vreg_off_v max vr from=2u to=3u
let ipd_ua = ipd * 1e6
echo "i_pd_ua = $&ipd_ua"
.endc
.end
