Regulator loop gain by Tian's method
*-------------------------------------------------------------------------------
* ldo_loop.sp
* Loop broken at FB, three core loads
*-------------------------------------------------------------------------------

*--- supplies and controls ------------------------------------------------------
.param rload = 300
.param prelevel = 0
VDD   vdd  0  {vdd}
VREF  vref 0  {vref}
VENA  ena  0  {vdd}
VPRE  pre  0  {prelevel}

*--- regulator, loop broken at FB -----------------------------------------------
* VT sits between the divider tap and the amplifier input, IT injects at the tap.
XEA   vdd fba vref gate ena pre 0  ldo_error_amp
XOUT  vdd gate vreg fbd ena pre 0  ldo_output_stage
VT    fba  fbd  DC 0 AC 1
IT    0    fbd  DC 0 AC 0

*--- core stand-in --------------------------------------------------------------
* lna_core draws about 6.7 mA at 2.0 V. A resistor and a few pF model it here.
RCORE vreg 0  {rload}
CCORE vreg 0  5p

* The regulated state is one of several DC solutions, so start the search there.
.nodeset v(vreg)=2.0 v(fbd)=1.2 v(fba)=1.2 v(gate)={vdd-1.45}

.control
set num_threads=1
let pmmin = 180
let fc300 = 0
let case = 0
foreach rl 300 250 400 300
  alterparam rload = $rl
  if case = 3
    alterparam prelevel = 3.3
  end
  reset
  op
  if case = 0
    echo "vreg_dc_v = $&v(vreg)"
  end
  ac dec 40 1k 1g
  let vx = v(fba)
  let vy = v(fbd)
  set first = $curplot
  alter VT acmag = 0
  alter IT acmag = 1
  ac dec 40 1k 1g
  let ifw = -i(VT)
  alter VT acmag = 1
  alter IT acmag = 0
  * Middlebrook's double injection, equal to Tian's result
  let tv = -{$first}.vy / {$first}.vx
  let ti = (1 - ifw) / ifw
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let mag = db(tl)
  let ph = cph(tl) * 180 / pi
  let f = frequency
  * margin at every unity crossing, 180 when there is none
  let pm = 180
  let fc = 0
  let k = 1
  while k < length(f)
    if (mag[k-1] >= 0) & (mag[k] < 0)
      let a = mag[k-1] / (mag[k-1] - mag[k])
      let phx = ph[k-1] + a * (ph[k] - ph[k-1])
      let pmk = 180 + phx
      if pmk < pm
        let pm = pmk
      end
      let fc = f[k-1] + a * (f[k] - f[k-1])
    end
    if (mag[k-1] < 0) & (mag[k] >= 0)
      let a = mag[k-1] / (mag[k-1] - mag[k])
      let phx = ph[k-1] + a * (ph[k] - ph[k-1])
      let pmk = 180 + phx
      if pmk < pm
        let pm = pmk
      end
    end
    let k = k + 1
  end
  let fcm = fc * 1e-6
  let dc = mag[0]
  if case = 0
    echo "ldo_pm_300_deg = $&pm"
    echo "crossover_mhz = $&fcm"
    echo "loop_dc_db = $&dc"
    let fc300 = fcm
  end
  if case = 1
    echo "ldo_pm_250_deg = $&pm"
    echo "crossover_250_mhz = $&fcm"
  end
  if case = 2
    echo "ldo_pm_400_deg = $&pm"
    echo "crossover_400_mhz = $&fcm"
  end
  if case = 3
    echo "ldo_pm_pre_deg = $&pm"
    echo "crossover_pre_mhz = $&fcm"
  end
  if (case < 3) & (pm < pmmin)
    let pmmin = pm
  end
  let case = case + 1
end
echo "ldo_pm_deg = $&pmmin"
.endc
.end
