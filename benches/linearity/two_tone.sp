* two_tone: third-order intermodulation of the macro at 1 GHz
*-------------------------------------------------------------------------------
* two_tone.sp
* Two-tone intermodulation at 1 GHz and 1 GHz plus spacing
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
* tone_dbm is the available power of each tone from 50 ohm, and spacing comes
* from the configuration. Both tones and their third-order products lie on
* exact bins of the beat period, one over the spacing.
.param tone_dbm       = -58
.param second_tone    = 1
.param tone_amplitude = {2*sqrt(2*50*1e-3*pow(10, tone_dbm/10))}
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
VEN    en_drive 0  {vdd}
REN    en_drive en 100
VS1    source   tone2 sin(0 {tone_amplitude} 1.000g)
VS2    tone2    0  sin(0 {second_tone*tone_amplitude} {1.000g + spacing})
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

* carries the spacing into the control section
VSPACE spacing_probe 0 {spacing}
RSPACE spacing_probe 0 1meg

.include $ROOT/benches/settled.inc

* The products at -58 dBm came out 0.7 dB apart at reltol=1e-4 and 1e-5.
* From 1e-6 on, and with a 5 ps step, they hold within 0.05 dB.
.options method=gear reltol=1e-6

*--- runs ----------------------------------------------------------------------
* The levels are 6 dB apart, where the products still rise 3 dB per dB. At tt
* and 10 MHz spacing they rise faster from about -49 dBm on, 4.5 dB per dB near
* -40 dBm, where the fifth-order products are only 18 dB below them.
* Each run settles for 1.5 us, by which a step on T1's base, the slowest bias
* node, has fallen below 1/e^5 at every corner. It then holds whole beat
* periods, 200 ns at least. reset drops the save list, so it is given again
* before every run.
.control
let beat = 1/@vspace[dc]
let stop = 1.5u + beat*ceil(200n/beat - 1e-6)
let start = 1.5u - 1n
set stop_time = "$&stop"
set start_time = "$&start"

alterparam tone_dbm = -58
reset
save v(source) v(rfout)
tran 10p $stop_time $start_time 10p
write two_tone_low.raw v(source) v(rfout)

alterparam tone_dbm = -52
reset
save v(source) v(rfout)
tran 10p $stop_time $start_time 10p
write two_tone_high.raw v(source) v(rfout)

* noise floor, the first tone alone at the lower level
alterparam tone_dbm = -58
alterparam second_tone = 0
reset
save v(source) v(rfout)
tran 10p $stop_time $start_time 10p
write two_tone_floor.raw v(source) v(rfout)
.endc
.end
