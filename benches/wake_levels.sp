* wake_levels: headroom through two wake-ups with tones of two levels
*-------------------------------------------------------------------------------
* wake_levels.sp
* Two wake-ups at -24 and -8 dBm in one run
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* Available power from 50 ohm at 1 GHz, the first level through the first burst
* and the second through the second. The level changes at 1700 ns, 300 ns after
* EN falls and 100 ns before it rises again, while the macro is down.
* The second wake-up starts from the state that 400 ns of power-down leaves,
* not from the operating-point start. At ff_hot the PTAT mirror's gate (pg)
* was still at -0.31 V then.
.param first_dbm        = -24
.param second_dbm       = -8
.param first_amplitude  = {2*sqrt(2*50*1e-3*pow(10, first_dbm/10))}
.param second_amplitude = {2*sqrt(2*50*1e-3*pow(10, second_dbm/10))}
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
VEN    en_drive 0  pwl(0 0 100n 0 101n {vdd} 1400n {vdd} 1401n 0
+                      1800n 0 1801n {vdd} 3100n {vdd} 3101n 0)
REN    en_drive en 100
VTONE  tone     0  sin(0 1 1g)
VLEVEL level    0  pwl(0 {first_amplitude} 1700n {first_amplitude}
+                      1701n {second_amplitude})
BS     source   0  v = v(tone) * v(level)
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/asleep.inc
.options method=gear reltol=1e-4

.control
* every HBT terminal of the core; the post script fails on any it misses
save v(source) v(en) v(vdd) v(xdut.vreg)
save v(xdut.xcore.c1) v(xdut.xcore.e1c) v(xdut.xcore.cb) v(xdut.xcore.na)
save v(xdut.xcore.pg) v(xdut.xcore.ne)
save v(xdut.xcore.c2) v(xdut.xcore.ve2) v(xdut.xcore.repc) v(xdut.xcore.hold)
save v(xdut.xcore.se1) v(xdut.xcore.se2) v(xdut.xcore.sr) v(xdut.xcore.ser)

* The step is the wake bench's, and the run ends 220 ns after EN falls again
tran 25p 3320n 0 25p
write wake_levels.raw
.endc
.end
