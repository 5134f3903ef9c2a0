power_control sequencing testbench
*-------------------------------------------------------------------------------
* control_seq.sp
* Enable, precharge end, timeout and aborted burst
*-------------------------------------------------------------------------------

*--- supplies -------------------------------------------------------------------
VDD    vdd   0  PWL(0 0  50n {vdd})
VREFS  vref  0  {vref}

*--- EN through 100 ohm ---------------------------------------------------------
* Burst 1 at 100 ns with the rail rising, burst 2 at 4 us with FB held at
* zero, burst 3 at 6.5 us aborted after 150 ns.
VEN    en_src 0  PWL(0 0  100n 0  101n {vdd}  3000n {vdd}  3001n 0
+                4000n 0  4001n {vdd}  5500n {vdd}  5501n 0
+                6500n 0  6501n {vdd}  6650n {vdd}  6651n 0)
REN    en_src en  100

*--- rail emulation for FB ------------------------------------------------------
* VREG follows an RC of 100 ns from 20 ns after the EN edge and FB is taken from
* a 40k over 60k divider, which reaches 95 % of VREF about 300 ns after the start.
VRAIL  rail_src 0  PWL(0 0  120n 0  121n {vref/0.6}  3000n {vref/0.6}  3001n 0
+                6520n 0  6521n {vref/0.6}  6650n {vref/0.6}  6651n 0)
RRAIL  rail_src rail  100
CRAIL  rail  0  1n
RTOP   rail  fb  40k
RBOT   fb    0   60k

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
.tran 0.1n 7700n

.control
set num_threads=1
run

meas tran vdd_v  find v(vdd)  at=90n
meas tran vref_v find v(vref) at=90n
let half = vdd_v/2

*--- power-up state -------------------------------------------------------------
meas tran pre_powerup_v  find v(pre)  at=90n
meas tran fast_powerup_v find v(fast) at=90n

*--- burst with rail ------------------------------------------------------------
meas tran t_en1   when v(en)=half   rise=1 td=90n
meas tran t_ena1  when v(ena)=half  rise=1 td=90n
meas tran t_pre1s when v(pre)=half  rise=1 td=90n
meas tran t_pre1e when v(pre)=half  fall=1 td=90n
meas tran fb_pre1 find v(fb) when v(pre)=half fall=1 td=90n
meas tran fast_during_pre_v find v(fast) at=200n
meas tran fast_after_pre_v  find v(fast) at=2900n
meas tran i_active avg i(VDD) from=2500n to=2950n
let t_ena_ns      = (t_ena1 - t_en1)*1e9
let t_pre_set_ns  = (t_pre1s - t_en1)*1e9
let t_pre_end_ns  = (t_pre1e - t_en1)*1e9
let fb_trip_pct   = 100*fb_pre1/vref_v
let i_active_ua   = -1e6*i_active
echo "t_ena_ns = $&t_ena_ns"
echo "t_pre_set_ns = $&t_pre_set_ns"
echo "t_pre_end_ns = $&t_pre_end_ns"
echo "fb_trip_pct = $&fb_trip_pct"
echo "fast_during_pre_v = $&fast_during_pre_v"
echo "fast_after_pre_v = $&fast_after_pre_v"
echo "i_active_ua = $&i_active_ua"

*--- burst without rail ---------------------------------------------------------
meas tran t_en2   when v(en)=half  rise=1 td=3900n
meas tran t_pre2e when v(pre)=half fall=1 td=3900n
let t_timeout_ns = (t_pre2e - t_en2)*1e9
echo "t_timeout_ns = $&t_timeout_ns"

*--- aborted burst --------------------------------------------------------------
meas tran t_en3   when v(en)=half  rise=1 td=6400n
meas tran t_pre3s when v(pre)=half rise=1 td=6400n
meas tran t_en3f  when v(en)=half  fall=1 td=6400n
meas tran t_pre3e when v(pre)=half fall=1 td=6400n
meas tran pre_after_abort_v  find v(pre)  at=7500n
meas tran fast_after_abort_v find v(fast) at=7500n
meas tran ena_after_abort_v  find v(ena)  at=7500n
meas tran pre_max_abort_v    max  v(pre)  from=6750n to=7700n
let t_pre3_set_ns = (t_pre3s - t_en3)*1e9
let t_pre3_clear_ns = (t_pre3e - t_en3f)*1e9
echo "t_abort_pre_set_ns = $&t_pre3_set_ns"
echo "t_abort_pre_clear_ns = $&t_pre3_clear_ns"
echo "pre_after_abort_v = $&pre_after_abort_v"
echo "fast_after_abort_v = $&fast_after_abort_v"
echo "ena_after_abort_v = $&ena_after_abort_v"
echo "pre_max_abort_v = $&pre_max_abort_v"
.endc

.end
