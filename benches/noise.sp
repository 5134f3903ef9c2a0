* noise: noise figure of the macro from .noise
*-------------------------------------------------------------------------------
* noise.sp
* Noise figure, 0.3 to 3 GHz, source at 290 K
*-------------------------------------------------------------------------------
.include $ROOT/cells/lna_top.sp

*--- fixture -------------------------------------------------------------------
VDD    vdd      0  {vdd}
VREFS  vref     0  {vref}
VEN    en_drive 0  {vdd}
REN    en_drive en 100
VS     source   0  dc 0 ac 1
RS     source   rfin 50
CPADI  rfin     0  100f
RL     rfout    0  50
CPADO  rfout    0  100f
XDUT   vdd vref en rfin rfout 0 lna_top

.include $ROOT/benches/settled.inc

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* Hold the source resistor at 290 K, whatever the corner's temperature, so
* that the input-referred noise over 4kT0Rs is the noise factor.
op
let source_temp = @rs[temp]
let offset = 16.85 - source_temp
alter rs dtemp = $&offset

noise v(rfout) vs dec 20 0.3g 3g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
