*-------------------------------------------------------------------------------
* asleep.inc
* Operating-point start for the macro with EN low
*-------------------------------------------------------------------------------
* With EN low the regulator and the core are off, FAST is high and the
* precharge latch is clear. Without this start the operating point of the whole
* macro converged only through the transient fallback.
.nodeset v(xdut.ena)=0 v(xdut.pre)=0 v(xdut.fast)={vdd}
.nodeset v(xdut.vreg)=0 v(xdut.fb)=0 v(xdut.gate)={vdd}
.options rshunt=1e12
