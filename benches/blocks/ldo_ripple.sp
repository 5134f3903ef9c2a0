Regulator rejection of VDD33 ripple
*-------------------------------------------------------------------------------
* ldo_ripple.sp
* VREG over VDD33 from 1 to 100 MHz, three core loads
*-------------------------------------------------------------------------------

*--- supplies and controls ------------------------------------------------------
.param rload = 300
VDD   vdd  0  DC {vdd} AC 1
VREF  vref 0  {vref}
VENA  ena  vdd 0
VPRE  pre  0  0

*--- regulator ------------------------------------------------------------------
* ENA rides on VDD33 as power_control's output would.
XEA   vdd fb vref gate ena pre 0  ldo_error_amp
XOUT  vdd gate vreg fb ena pre 0  ldo_output_stage

*--- core stand-in --------------------------------------------------------------
* lna_core draws about 6.7 mA at 2.0 V. A resistor and a few pF model it here.
RCORE vreg 0  {rload}
CCORE vreg 0  5p

.nodeset v(vreg)=2.0 v(fb)=1.2

.control
set num_threads=1
let worst = 1000
let case = 0
foreach rl 300 250 400
  alterparam rload = $rl
  reset
  ac dec 50 1e6 1e8
  let rej = -db(v(vreg))
  let low = vecmin(rej)
  let k = 0
  let f = frequency
  let fw = f[0]
  while k < length(f)
    if rej[k] = low
      let fw = f[k] * 1e-6
    end
    let k = k + 1
  end
  if case = 0
    echo "rejection_300_db = $&low"
    echo "weakest_mhz = $&fw"
  end
  if case = 1
    echo "rejection_250_db = $&low"
  end
  if case = 2
    echo "rejection_400_db = $&low"
  end
  if low < worst
    let worst = low
  end
  let case = case + 1
end
echo "rejection_min_db = $&worst"
.endc
.end
