core_wake: lna_core rail ramp with FAST, handover and power-down
*-------------------------------------------------------------------------------
* core_wake.sp
* Core headroom and gain through wake-up
*-------------------------------------------------------------------------------

*--- fixtures -------------------------------------------------------------------
* The ideal VREG ramp and FAST source stand in for the regulator and control
* blocks. VREG rises at 10 mV/ns with FAST high, FAST falls at 500 ns, and at
* 1500 ns FAST rises again and VREG falls at 40 mV/ns as the core discharges the
* bank.
.param vreg_final   = {vref/0.6}
.param fast_high    = {vdd}
.param pin_dbm      = -40
.param vs_amplitude = {2*sqrt(2*50*1e-3*pow(10, pin_dbm/10))}
.param t_ramp       = {vreg_final/10e6}
VREG   vreg   0      pwl(0 0 100n 0 {100n+t_ramp} {vreg_final} 1501n {vreg_final} {1501n+vreg_final/40e6} 0)
VFAST  fast   0      pwl(0 {fast_high} 500n {fast_high} 501n 0 1500n 0 1501n {fast_high})
VSRC   src    0      dc 0 sin(0 {vs_amplitude} 1g)
RSRC   src    rfin   50
CPADI  rfin   0      100f
RLOAD  rfout  0      50
CPADO  rfout  0      100f

XCORE  vreg   rfin   rfout  fast  0  lna_core

.options method=gear reltol=1e-4
.save v(src) v(rfout) v(vreg) v(xcore.base) v(xcore.e1c) v(xcore.c1) v(xcore.cb)
+ v(xcore.ve2) v(xcore.c2) v(xcore.repc) v(xcore.hold) v(xcore.na) v(xcore.pg)
+ v(xcore.ne) v(xcore.su) v(xcore.se1) v(xcore.se2) v(xcore.sr) v(xcore.ser)
.tran 10p 1700n 0 10p

.control
run

*--- headroom over every HBT ----------------------------------------------------
let vce_q1   = v(xcore.e1c)
let vce_q1c  = v(xcore.c1) - v(xcore.e1c)
let vce_q2   = v(xcore.c2) - v(xcore.ve2)
let vce_rep  = v(xcore.repc)
let vce_fast = v(xcore.hold)
let vce_cl   = v(vreg) - v(xcore.c1)
let vce_qa   = v(xcore.na)
let vce_qb   = v(xcore.pg) - v(xcore.ne)
let vce_qs1  = v(xcore.ve2) - v(xcore.se1)
let vce_qs2  = v(xcore.ve2) - v(xcore.se2)
let vce_qsr  = v(xcore.sr) - v(xcore.ser)
let vce_all  = vecmax(vce_q1)
foreach name vce_q1c vce_q2 vce_rep vce_fast vce_cl vce_qa vce_qb vce_qs1 vce_qs2 vce_qsr
  let peak = vecmax($name)
  if peak > vce_all
    let vce_all = peak
  end
end
echo "vce_max_v = $&vce_all"

*--- gain before and after the handover -----------------------------------------
meas tran vs_peak pp v(src) from=1480n to=1490n
meas tran out_final pp v(rfout) from=1480n to=1490n
meas tran out_hold pp v(rfout) from=490n to=500n
let gain_final = 20*log10(2*out_final/vs_peak)
let gain_hold  = 20*log10(2*out_hold/vs_peak)
echo "gain_db = $&gain_final"
echo "gain_fast_db = $&gain_hold"

*--- base step at the handover --------------------------------------------------
* The buffer holds the base before 500 ns and RB1 after it, so the difference
* of the two settled values is the whole offset of the buffer.
meas tran base_fast avg v(xcore.base) from=480n to=500n
meas tran base_final avg v(xcore.base) from=1460n to=1500n
let offset_mv = (base_fast - base_final)*1e3
echo "buffer_offset_mv = $&offset_mv"

*--- settling of the gain after FAST falls --------------------------------------
* The last 1 ns window more than 0.5 dB from the final gain sets the time.
let t_fall   = 500e-9
let t_settle = t_fall
let t_window = t_fall
while t_window < 1480e-9
  let t_stop = t_window + 1e-9
  meas tran out_cycle pp v(rfout) from=$&t_window to=$&t_stop
  let error = abs(20*log10(2*out_cycle/vs_peak) - gain_final)
  if error > 0.5
    let t_settle = t_stop
  end
  let t_window = t_window + 5e-9
end
let settle_ns = (t_settle - t_fall)*1e9
echo "t_settle_ns = $&settle_ns"
.endc
.end
