div_chain  feedback divider and lane clocks from 3.9 to 4.6 GHz
*------------------------------------------------------------------------------
* div_chain.sp  Divider chain range, delay, lane duty and quadrature
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
* ftank in MHz. The tank capacitance tunes the coil with both dividers to ftank,
* as band search does in the IP.
.param ftank = 4000
.param ctank = {1/((2*3.14159265*ftank*1e6)**2*3.18e-9) - 0.11e-12}
.param tankdc = 0.30
.param drive = 0.68

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
* Each block has its own supply source so that its power can be read.
vfb      vfb       0  {vdd}
vlq      vlq       0  {vdd}
vb0      vb0       0  {vdd}
vb90     vb90      0  {vdd}
vb180    vb180     0  {vdd}
vb270    vb270     0  {vdd}
vbias    vbias     0  {vdd}
ven      en_s      0  {vdd}
ren      en_s      en 1k

xbias    en ib_gblc ib_qdl ib_qdf ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cf ib_c2cd vref vbias 0 bias
cw_vref  vref      0  5f
xdiode   ib_gblc ib_gblc 0 0 sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38

*------------------------------------------------------------------------------
* Tank-like source
*------------------------------------------------------------------------------
* 0.2 V peak on each node at tt, on the centre tap's 0.30 V
vtp      tps       0  sin({tankdc} {drive} {ftank*1e6} 0 0 0)
vtn      tns       0  sin({tankdc} {drive} {ftank*1e6} 0 0 180)
rtp      tps       ckp  1k
rtn      tns       ckn  1k
xcoil    ckp       ckn  ct  coil
ctank    ckp       ckn  {ctank}
vct      cts       0  {tankdc}
rct      cts       ct  1k
xcct     ct        0  cap_cmim w=36u l=36u

*------------------------------------------------------------------------------
* Counter controls
*------------------------------------------------------------------------------
vrst     rsts      0  pwl(0 {vdd} 6.02n {vdd} 6.06n 0)
rrst     rsts      rst  1k
vslip    slip      0  0

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
xfeed    ckp  ckn  slip  rst  div  cnt  ib_qdf  ib_c2cf  ib_c2cd  en  vfb  0  div32
xlane    ckp  ckn  ip    in   qp   qn   ib_qdl  en     vlq    0   quaddiv
xclk0    ip   in   clk0    ib_c2c0  en  vb0    0  cml2cmos
xclk90   qp   qn   clk90   ib_c2c1  en  vb90   0  cml2cmos
xclk180  in   ip   clk180  ib_c2c2  en  vb180  0  cml2cmos
xclk270  qn   qp   clk270  ib_c2c3  en  vb270  0  cml2cmos

* lane loads
xcl0     clk0      0  cap_cmim w=6.27u l=6.27u
xcl90    clk90     0  cap_cmim w=6.27u l=6.27u
xcl180   clk180    0  cap_cmim w=6.27u l=6.27u
xcl270   clk270    0  cap_cmim w=6.27u l=6.27u

* wire loads as in the ilcm top, and the bbpd and logic inputs on div and cnt
cw_ckp   ckp       0  12f
cw_ckn   ckn       0  12f
cw_ip    ip        0  6f
cw_in    in        0  6f
cw_qp    qp        0  6f
cw_qn    qn        0  6f
cdiv     div       0  10f
ccnt     cnt       0  5f

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* A noiseless run can hold both dividers balanced for tens of ns, so each starts
* with a small difference on I.
.ic v(ip)={vdd-0.275} v(in)={vdd-0.325} v(xfeed.ip)={vdd-0.275} v(xfeed.in)={vdd-0.325}

* The operating point at ss and -40 C fails with the default iteration and
* gmin-step counts, so both are raised.
.option method=trap itl1=400 gminsteps=20

.control
let vsup = 0
foreach freq 3900 4000 4100 4600
  alterparam ftank = $freq
  reset
  tran 1p 34n 0 5p

  * power of each block, 18 to 34 ns
  meas tran i_fb   avg i(vfb)   from=18n to=34n
  meas tran i_lq   avg i(vlq)   from=18n to=34n
  meas tran i_0    avg i(vb0)   from=18n to=34n
  meas tran vs find v(vfb) at=20n
  let vh = vs/2
  let p_div32_mw    = -i_fb*vs*1e3
  let p_quaddiv_mw  = -i_lq*vs*1e3
  let p_cml2cmos_mw = -i_0*vs*1e3
  meas tran tailm avg v(xlane.tailm) from=18n to=34n
  meas tran tails avg v(xlane.tails) from=18n to=34n
  let tail_v = min(tailm, tails)
  meas tran ckmax max v(ckp) from=30n to=34n
  meas tran ckmin min v(ckp) from=30n to=34n
  let tank_node_peak_mv = (ckmax-ckmin)/2*1e3

  * div period against the ideal 32 tank cycles
  meas tran tdiv1 when v(div)=$&vh rise=2
  meas tran tdiv2 when v(div)=$&vh rise=3
  let div_period_ns = (tdiv2-tdiv1)*1e9
  let div_ratio = (tdiv2-tdiv1)*$freq*1e6

  * the chain traced back edge by edge from a div rising edge
  * Each step looks back less than one period of the earlier signal, because the
  * counter's ripple delay is longer than one ck cycle.
  let w1 = tdiv2-2e-9
  meas tran tq3 when v(xfeed.xcount.q3)=$&vh rise=last from=$&w1 to=$&tdiv2
  let w1 = tq3-1e-9
  meas tran tq2 when v(xfeed.xcount.q2)=$&vh rise=last from=$&w1 to=$&tq3
  let w1 = tq2-0.5e-9
  meas tran tq1 when v(xfeed.xcount.q1)=$&vh rise=last from=$&w1 to=$&tq2
  let w1 = tq1-0.5e-9
  meas tran tck when v(xfeed.ck)=$&vh rise=last from=$&w1 to=$&tq1
  let w2 = tck-0.5e-9
  let vid = v(xfeed.ip)-v(xfeed.in)
  meas tran tip when vid=0 rise=last from=$&w2 to=$&tck
  let w3 = tip-0.25e-9
  let vck = v(ckp)-v(ckn)
  meas tran ttank when vck=0 rise=last from=$&w3 to=$&tip
  let delay_tank_div_ps = (tdiv2-ttank)*1e12
  let delay_quaddiv_ps  = (tip-ttank)*1e12
  let delay_cml2cmos_ps = (tck-tip)*1e12
  let delay_tspc16_ps   = (tdiv2-tck)*1e12

  * lane edges in the last lane cycles
  meas tran r0a   when v(clk0)=$&vh   rise=1 td=32n
  meas tran f0    when v(clk0)=$&vh   fall=1 from=$&r0a to=34n
  meas tran r0b   when v(clk0)=$&vh   rise=2 td=32n
  meas tran r90   when v(clk90)=$&vh  rise=1 from=$&r0a to=34n
  meas tran f90   when v(clk90)=$&vh  fall=1 from=$&r90 to=34n
  meas tran r180  when v(clk180)=$&vh rise=1 from=$&r0a to=34n
  meas tran f180  when v(clk180)=$&vh fall=1 from=$&r180 to=34n
  meas tran r270  when v(clk270)=$&vh rise=1 from=$&r0a to=34n
  meas tran f270  when v(clk270)=$&vh fall=1 from=$&r270 to=34n
  let per = r0b-r0a
  let lane_ratio = per*$freq*1e6
  let duty0   = (f0-r0a)/per*100
  let duty90  = (f90-r90)/per*100
  let duty180 = (f180-r180)/per*100
  let duty270 = (f270-r270)/per*100
  compose duties values $&duty0 $&duty90 $&duty180 $&duty270
  let duty_min_pct = vecmin(duties)
  let duty_max_pct = vecmax(duties)
  let e1 = (r90-r0a)/per*360-90
  let e2 = (r180-r90)/per*360-90
  let e3 = (r270-r180)/per*360-90
  let e4 = (r0b-r270)/per*360-90
  compose errs values $&e1 $&e2 $&e3 $&e4
  let quad_err_deg = vecmax(abs(errs))

  echo "div_ratio_$freq = $&div_ratio"
  echo "lane_ratio_$freq = $&lane_ratio"
  echo "div_period_ns_$freq = $&div_period_ns"
  echo "duty_min_pct_$freq = $&duty_min_pct"
  echo "duty_max_pct_$freq = $&duty_max_pct"
  echo "quad_err_deg_$freq = $&quad_err_deg"
  echo "tail_v_$freq = $&tail_v"
  echo "tank_node_peak_mv_$freq = $&tank_node_peak_mv"
  echo "p_div32_mw_$freq = $&p_div32_mw"
  echo "p_quaddiv_mw_$freq = $&p_quaddiv_mw"
  echo "p_cml2cmos_mw_$freq = $&p_cml2cmos_mw"
  echo "delay_tank_div_ps_$freq = $&delay_tank_div_ps"
  echo "delay_quaddiv_ps_$freq = $&delay_quaddiv_ps"
  echo "delay_cml2cmos_ps_$freq = $&delay_cml2cmos_ps"
  echo "delay_tspc16_ps_$freq = $&delay_tspc16_ps"
end
.endc

.end
