Regulator start-up from ENA
*-------------------------------------------------------------------------------
* ldo_start.sp
* Rail ramp and settling after ENA, three PRE end times
*-------------------------------------------------------------------------------

*--- supplies and controls ------------------------------------------------------
* ENA and PRE are ideal 1 ns edges standing in for power_control.
.param tpre = 600n
VDD   vdd  0  {vdd}
VREF  vref 0  {vref}
VENA  ena  0  PWL(0 0 100n 0 101n {vdd})
VPRE  pre  0  PWL(0 0 100n 0 101n {vdd} {tpre} {vdd} {tpre+1n} 0)

*--- regulator ------------------------------------------------------------------
XEA   vdd fb vref gate ena pre 0  ldo_error_amp
XOUT  vdd gate vreg fb ena pre 0  ldo_output_stage

*--- core stand-in --------------------------------------------------------------
* lna_core draws about 6.7 mA at 2.0 V. A resistor and a few pF model it here.
.param rload = 300
RCORE vreg 0  {rload}
CCORE vreg 0  5p

.options method=gear reltol=1e-4
.tran 0.2n 1.5u

.control
set num_threads=1
* The late case runs first. Its FB crossing of 95 % of VREF, plus 10 ns for the
* comparator, sets PRE's end in the nominal case, as power_control would.
let tfb = 600e-9
let case = 0
foreach tp 600n 0 300n
  if case = 1
    alterparam tpre = $&tfb
  else
    alterparam tpre = $tp
  end
  reset
  run
  let t = time
  let v = v(vreg)
  let n = length(v)
  let vfin = v[n-1]
  let vpk = vecmax(v)
  let err = abs(v - vfin)
  * last sample outside the 50 mV band, scanned from the end
  let k = n - 1
  while k > 0
    if err[k] > 0.05
      break
    end
    let k = k - 1
  end
  let tset = (t[k] - 100e-9) * 1e9
  let slope = vecmax(deriv(v)) * 1e-6
  if case = 0
    let fbv = v(fb)
    let kfb = 0
    while kfb < n - 1
      if fbv[kfb] > 0.95 * 1.2
        break
      end
      let kfb = kfb + 1
    end
    let tfb = t[kfb] + 10e-9
    let tfb_ns = (tfb - 100e-9) * 1e9
    echo "t_pre_end_ns = $&tfb_ns"
    echo "t_settle_pre600_ns = $&tset"
    echo "vreg_peak_pre600_v = $&vpk"
  end
  if case = 1
    echo "t_settle_ns = $&tset"
    echo "vreg_v = $&vfin"
    echo "vreg_peak_v = $&vpk"
    echo "vreg_slope_mv_ns = $&slope"
  end
  if case = 2
    echo "t_settle_pre300_ns = $&tset"
    echo "vreg_peak_pre300_v = $&vpk"
  end
  let case = case + 1
end
.endc
.end
