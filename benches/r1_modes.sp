r1_modes vco start-up from the symmetric state
*------------------------------------------------------------------------------
* r1_modes.sp  Common-mode against differential start-up of the vco
*------------------------------------------------------------------------------
vsup    vdd   0     {vdd}
vss     vss   0     0
ven     en    0     pwl 0 0 1n 0 3n {vdd}
vtn     vtune 0     0.25
vinj    inj   0     0
vhi     bhi   0     {vdd}
vlo     blo   0     0

* 50 uA bias into the core's diode, until the bias cell exists
xrib    vdd   ibias vss   rppd  w=0.5u l=30u

* lane and feedback quaddiv on the tank, each output into 20 fF (cml2cmos input estimate)
vsupq   vddq  0     {vdd}
xrqdl   vddq  ibqdl vss   rppd  w=0.5u l=30u
xqdl    tank_p tank_n qdl_i qdl_ib qdl_q qdl_qb ibqdl en vddq vss  quaddiv
cqdl1   qdl_i  0    20f
cqdl2   qdl_ib 0    20f
cqdl3   qdl_q  0    20f
cqdl4   qdl_qb 0    20f
xrqdf   vddq  ibqdf vss   rppd  w=0.5u l=30u
xqdf    tank_p tank_n qdf_i qdf_ib qdf_q qdf_qb ibqdf en vddq vss  quaddiv
cqdf1   qdf_i  0    20f
cqdf2   qdf_ib 0    20f
cqdf3   qdf_q  0    20f
cqdf4   qdf_qb 0    20f

* one-sided kick of about 1 mV on tank_p, 20 ns after enable
vkick   kick  0     pwl 0 0 20n 0 20.05n 0.04
ckick   kick  tank_p 20f

* band 7
xvco    tank_p tank_n bhi bhi bhi bhi bhi bhi bhi blo blo blo blo blo blo blo blo
+       vtune inj ibias en vdd vss  vco

.option method=trap
.tran 5p 300n 0 5p

.control
run
let vd = v(tank_p) - v(tank_n)
let vc = (v(tank_p) + v(tank_n)) / 2
meas tran vdmax  max vd from=290n to=300n
meas tran vdmin  min vd from=290n to=300n
meas tran vcmax  max vc from=290n to=300n
meas tran vcmin  min vc from=290n to=300n
meas tran vpavg  avg v(tank_p) from=290n to=300n
meas tran vnavg  avg v(tank_n) from=290n to=300n
meas tran tp1    when v(tank_p)=vpavg rise=1  from=290n
meas tran tp11   when v(tank_p)=vpavg rise=11 from=290n
meas tran tn1    when v(tank_n)=vnavg rise=1  from=tp1
let period = (tp11 - tp1) / 10
let cm_to_diff_pct = 100 * (vcmax - vcmin) / (vdmax - vdmin)
let tank_phase_deg = 360 * (tn1 - tp1) / period
let freq_ghz = 1e-9 / period
let amp_diff = (vdmax - vdmin) / 2

* start-up time to half the final amplitude
let half = amp_diff / 2
meas tran tstart when vd=half rise=1
let startup_ns = (tstart - 20n) * 1e9
echo "cm_to_diff_pct = $&cm_to_diff_pct"
echo "tank_phase_deg = $&tank_phase_deg"
echo "freq_ghz = $&freq_ghz"
echo "amp_diff = $&amp_diff"
echo "startup_ns = $&startup_ns"
.endc
.end
