*-------------------------------------------------------------------------------
* settled.inc
* Operating-point start for the macro with EN high
*-------------------------------------------------------------------------------
* The precharge latch has two states at DC with EN held high, and the
* operating point of the whole macro fails in some mismatch samples without a
* start. These are the settled values of the core at tt.
.nodeset v(xdut.pre)=0 v(xdut.fast)=0
.nodeset v(xdut.vreg)=2.0 v(xdut.fb)=1.2
.nodeset v(xdut.xcore.base)=0.80 v(xdut.xcore.repc)=0.80 v(xdut.xcore.e1c)=0.67
.nodeset v(xdut.xcore.c1)=1.56 v(xdut.xcore.cb)=1.51 v(xdut.xcore.c2)=1.55
.nodeset v(xdut.xcore.ve2)=0.72 v(xdut.xcore.clb)=1.71
.nodeset v(xdut.xcore.sb)=1.07 v(xdut.xcore.sr)=1.08
.nodeset v(xdut.xcore.na)=0.77 v(xdut.xcore.pg)=0.94 v(xdut.xcore.ne)=0.075
.nodeset v(xdut.xcore.nsd)=1.07 v(xdut.xcore.ok)=1.99 v(xdut.xcore.su)=0
* sf has no path to a rail but the flag's NMOS, so it is started with it
.nodeset v(xdut.xcore.sf)=0
.nodeset v(xdut.xout.dgate)=0.68 v(xdut.xout.dref)=0.68 v(xdut.xout.ddrain)=1.2 v(xdut.gate)=1.45

* A teraohm from every node to ground keeps the first Newton steps finite
* where HBT self-heating starts from zero current. Without it some mismatch
* samples fell back to a transient operating point or failed.
.options rshunt=1e12
