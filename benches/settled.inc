*-------------------------------------------------------------------------------
* settled.inc
* Operating-point start for the macro with EN high
*-------------------------------------------------------------------------------
* The precharge latch has two states at DC with EN held high, and the
* operating point of the whole macro fails in some mismatch samples without a
* start. These are the settled values that the wake bench reaches at tt.
.nodeset v(xdut.pre)=0 v(xdut.fast)=0
.nodeset v(xdut.vreg)=2.0 v(xdut.fb)=1.2
.nodeset v(xdut.xcore.base)=0.80 v(xdut.xcore.repc)=0.80 v(xdut.xcore.e1c)=0.73
.nodeset v(xdut.xcore.c1)=1.28 v(xdut.xcore.cb)=1.59 v(xdut.xcore.c2)=1.35
.nodeset v(xdut.xcore.ve2)=0.43 v(xdut.xcore.clb)=1.91

* A teraohm from every node to ground keeps the first Newton steps finite
* where HBT self-heating starts from zero current. Without it some mismatch
* samples fell back to a transient operating point or failed.
.options rshunt=1e12
