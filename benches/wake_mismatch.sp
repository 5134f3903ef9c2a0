* wake_mismatch: the wake bench at a 50 ps step, for the Vce of mismatch samples
*-------------------------------------------------------------------------------
* wake_mismatch.sp
* HBT headroom through wake-up and power-down, mismatch samples
*-------------------------------------------------------------------------------
* The wake bench's fixture and run, with the step doubled and EN held for
* 900 ns. At tt the 50 ps step read the largest Vce, the wake-up time and VREG
* within 0.1 mV and 0.1 ns of the 25 ps step in 58 % of the time, but the
* gain 0.08 dB low, so this bench reads only the headroom and the wake bench
* keeps the gain rows.
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* -40 dBm available at 1 GHz is 6.3246 mV open-circuit amplitude into 50 ohm
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
* EN falls at 1000 ns, 900 ns after it rises, past the slowest wake-up (626 ns
* at ss_hot) and into the settled state. In the clean-clone run of a778f78
* the wake bench read its largest Vce before 1000 ns at all five corners, and
* from 1000 to 1400 ns 0.26 V or more below it, so the 400 ns cut from the
* wake bench's 1400 ns holds no peak at this level. The strong-input benches
* keep the 1400 ns: at -8 dBm and ss_hot the peak comes in the settled state.
VEN    en_drive 0  pwl(0 0 100n 0 101n {vdd} 1000n {vdd} 1001n 0)
REN    en_drive en 100
VS     source   0  sin(0 6.3246m 1g)
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/asleep.inc
.options method=gear reltol=1e-4

.control
* every HBT terminal of the core; the post script fails on any it misses
save v(en) v(vdd) i(vdd) v(rfout) v(xdut.vreg)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

* the wake bench's end, 220 ns after EN falls
tran 50p 1220n 0 50p
write wake_mismatch.raw
.endc
.end
