power_control comparator threshold testbench
*-------------------------------------------------------------------------------
* control_comp.sp
* Static FB threshold of the rail comparator
*-------------------------------------------------------------------------------

*--- supplies -------------------------------------------------------------------
VDD    vdd   0  PWL(0 0  50n {vdd})
VREFS  vref  0  {vref}

*--- EN through 100 ohm ---------------------------------------------------------
VEN    en_src 0  PWL(0 0  100n 0  101n {vdd})
REN    en_src en  100

*--- FB ramp from 83 % to 100 % of VREF at 0.1 mV/ns ----------------------------
* The slow ramp keeps the comparator's own delay below 0.1 % of VREF.
VFB    fb_src 0  PWL(0 0  150n 0  200n 1.0  2200n 1.2)
RFB    fb_src fb  24k

*--- device under test ----------------------------------------------------------
XCTL   vdd en fb vref ena pre fast 0  power_control

*--- next-stage gate loads ------------------------------------------------------
XLENA  0    ena   0    0    sg13_hv_nmos w=10u l=0.45u
XLPRE  0    pre   0    0    sg13_hv_nmos w=10u l=0.45u
XLFST  0    fast  0    0    sg13_hv_nmos w=10u l=0.45u
XLENP  vdd  ena   vdd  vdd  sg13_hv_pmos w=10u l=0.4u
XLPRP  vdd  pre   vdd  vdd  sg13_hv_pmos w=10u l=0.4u
XLFSP  vdd  fast  vdd  vdd  sg13_hv_pmos w=10u l=0.4u

.options method=gear reltol=1e-4
.tran 0.5n 2300n

.control
set num_threads=1
run

meas tran vdd_v  find v(vdd)  at=90n
meas tran vref_v find v(vref) at=90n
let half = vdd_v/2
meas tran fb_trip find v(fb) when v(xctl.cmp_b)=half fall=1 td=200n
let fb_threshold_pct = 100*fb_trip/vref_v
echo "fb_threshold_pct = $&fb_threshold_pct"
.endc

.end
