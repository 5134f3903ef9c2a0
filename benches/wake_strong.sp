* wake_strong: headroom through wake-up with a strong tone at 1 GHz
*-------------------------------------------------------------------------------
* wake_strong.sp
* Headroom through wake-up with a -20 dBm input
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* -20 dBm available at 1 GHz is 63.246 mV open-circuit amplitude into 50 ohm, a
* strong blocker well past compression
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 100n 0 101n {vdd} 1400n {vdd} 1401n 0)
REN    en_drive en 100
VS     source   0  sin(0 63.246m 1g)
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

* The run ends 220 ns after EN falls, when VREG is below 0.1 V and the post
* script's power-down window is over. Against 20 ps steps to 1800 ns, this
* moved the bench's figures by 0.01 dB and 2 mV at most and took 14 to 20 %
* less time.
tran 25p 1620n 0 25p
write wake_strong.raw
.endc
.end
