r1_modes vco start-up from the symmetric state
*------------------------------------------------------------------------------
* r1_modes.sp  Common-mode against differential start-up of the vco
*------------------------------------------------------------------------------
vsup    vdd   0     {vdd}
ven     en    0     pwl 0 0 1n 0 3n {vdd}
vinj    inj_s 0     0
rinj    inj_s inj   1k
vhi     bhi   0     {vdd}
vlo     blo   0     0

* bias block and vref, with the loop deck's nodeset
xbias   en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3
+       ibias_c2cf ibias_c2cd vref vdd 0  bias
.nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38

* vtune from a bench source through the rdac's output network
vvt     vt_s  0     0.70
xrvt    vt_s  vtune 0 rppd w=1u l=38.56u
xcvt    vtune 0       cap_cmim w=46u l=46u

* quaddiv loads, outputs into 20 fF
xqdl    tank_p tank_n qdl_i qdl_ib qdl_q qdl_qb ibias_qdl en vdd 0  quaddiv
xqdf    tank_p tank_n qdf_i qdf_ib qdf_q qdf_qb ibias_qdf en vdd 0  quaddiv
cqdl1   qdl_i  0    20f
cqdl2   qdl_ib 0    20f
cqdl3   qdl_q  0    20f
cqdl4   qdl_qb 0    20f
cqdf1   qdf_i  0    20f
cqdf2   qdf_ib 0    20f
cqdf3   qdf_q  0    20f
cqdf4   qdf_qb 0    20f
cwtp    tank_p 0    12f
cwtn    tank_n 0    12f

* one-sided kick of about 1 mV on tank_p, 20 ns after enable
ikick   0     tank_p pwl(0 0 20n 0 20.01n 50u 20.03n 50u 20.04n 0)

* band 7
xvco    tank_p tank_n bhi bhi bhi bhi bhi bhi bhi blo blo blo blo blo blo blo blo
+       vtune vref inj ibias_gblc en vdd 0  vco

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
