power_control power-down current testbench
*-------------------------------------------------------------------------------
* control_pd.sp
* Idle current from VDD33 with EN low
*-------------------------------------------------------------------------------

*--- supplies -------------------------------------------------------------------
VDD    vdd   0  PWL(0 0  50n {vdd})
VREFS  vref  0  {vref}

*--- EN through 100 ohm, one aborted burst --------------------------------------
VEN    en_src 0  PWL(0 0  1500n 0  1501n {vdd}  1650n {vdd}  1651n 0)
REN    en_src en  100

*--- FB held by the pulled-down rail divider ------------------------------------
RBOT   fb    0   24k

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
.tran 0.1n 3000n

.control
set num_threads=1
run

*--- settled averages before and after the burst --------------------------------
* Taken from the transient because a failed operating point would leave the
* latch undecided.
meas tran i_before avg i(VDD) from=1000n to=1450n
meas tran i_after  avg i(VDD) from=2500n to=2950n
let i_before_ua = -1e6*i_before
let i_after_ua  = -1e6*i_after
let i_pd_ua     = 0.5*(i_before_ua + i_after_ua + abs(i_before_ua - i_after_ua))
echo "i_pd_before_ua = $&i_before_ua"
echo "i_pd_after_ua = $&i_after_ua"
echo "i_pd_ua = $&i_pd_ua"
.endc

.end
