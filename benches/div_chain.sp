div_chain  feedback divider and lane clocks at 4.0 GHz
*------------------------------------------------------------------------------
* div_chain.sp  Divider chain delay, lane duty and quadrature
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supplies and bias
*------------------------------------------------------------------------------
* Each block has its own supply source so that its power can be read. Every
* ibias pin is fed 50 uA from a kit rppd resistor until the bias cell exists.
vfb      vfb       0  {vdd}
vlq      vlq       0  {vdd}
vb0      vb0       0  {vdd}
vb90     vb90      0  {vdd}
vb180    vb180     0  {vdd}
vb270    vb270     0  {vdd}
vbias    vbias     0  {vdd}
ven      en        0  {vdd}

xrb1     vbias     ib_fq    0  rppd w=0.5u l=26u
xrb2     vbias     ib_fi    0  rppd w=0.5u l=26u
xrb3     vbias     ib_fd    0  rppd w=0.5u l=26u
xrb4     vbias     ib_lq    0  rppd w=0.5u l=26u
xrb5     vbias     ib_0     0  rppd w=0.5u l=26u
xrb6     vbias     ib_90    0  rppd w=0.5u l=26u
xrb7     vbias     ib_180   0  rppd w=0.5u l=26u
xrb8     vbias     ib_270   0  rppd w=0.5u l=26u

*------------------------------------------------------------------------------
* Tank stand-in
*------------------------------------------------------------------------------
* 4.0 GHz, 0.6 V differential peak on a 0.6 V common mode, behind 50 ohm
vtp      tp        0  sin(0.6 0.3 4e9 0 0 0)
vtn      tn        0  sin(0.6 0.3 4e9 0 0 180)
rtp      tp        ckp  50
rtn      tn        ckn  50

*------------------------------------------------------------------------------
* Counter controls
*------------------------------------------------------------------------------
vrst     rsts      0  pwl(0 {vdd} 6.02n {vdd} 6.06n 0)
rrst     rsts      rst  1k
vslip    slip      0  0

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
xfeed    ckp  ckn  slip  rst  div  cnt  ib_fq  ib_fi  ib_fd  en  vfb  0  div32
xlane    ckp  ckn  ip    in   qp   qn   ib_lq  en     vlq    0   quaddiv
xclk0    ip   in   clk0    ib_0    en  vb0    0  cml2cmos
xclk90   qp   qn   clk90   ib_90   en  vb90   0  cml2cmos
xclk180  in   ip   clk180  ib_180  en  vb180  0  cml2cmos
xclk270  qn   qp   clk270  ib_270  en  vb270  0  cml2cmos

* lane loads
cl0      clk0      0  60f
cl90     clk90     0  60f
cl180    clk180    0  60f
cl270    clk270    0  60f

* div and cnt loads, bbpd and logic input estimates
cdiv     div       0  10f
ccnt     cnt       0  5f

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
* A noiseless run can hold both dividers in their symmetric state for tens of
* ns, so one output of each starts high.
.ic v(ip)=1.2 v(in)=0.8 v(xfeed.ip)=1.2 v(xfeed.in)=0.8

.option method=trap
.tran 2p 34n 0 2p

.control
run

* power of each block, 18 to 34 ns
meas tran i_fb   avg i(vfb)   from=18n to=34n
meas tran i_lq   avg i(vlq)   from=18n to=34n
meas tran i_0    avg i(vb0)   from=18n to=34n
meas tran i_90   avg i(vb90)  from=18n to=34n
meas tran i_180  avg i(vb180) from=18n to=34n
meas tran i_270  avg i(vb270) from=18n to=34n
let vsup = v(vfb)
meas tran vs find vsup at=20n
let vh = vs/2
let p_div32_mw         = -i_fb*vs*1e3
let p_quaddiv_lane_mw  = -i_lq*vs*1e3
let p_cml2cmos_clk0_mw   = -i_0*vs*1e3
let p_cml2cmos_clk90_mw  = -i_90*vs*1e3
let p_cml2cmos_clk180_mw = -i_180*vs*1e3
let p_cml2cmos_clk270_mw = -i_270*vs*1e3
echo "p_div32_mw = $&p_div32_mw"
echo "p_quaddiv_lane_mw = $&p_quaddiv_lane_mw"
echo "p_cml2cmos_clk0_mw = $&p_cml2cmos_clk0_mw"
echo "p_cml2cmos_clk90_mw = $&p_cml2cmos_clk90_mw"
echo "p_cml2cmos_clk180_mw = $&p_cml2cmos_clk180_mw"
echo "p_cml2cmos_clk270_mw = $&p_cml2cmos_clk270_mw"

* div period, and the chain traced back edge by edge from a div rising edge,
* with every logic edge taken at half the supply.
* Each step looks back less than one period of the earlier signal, because the
* counter's ripple delay is longer than one ck cycle.
meas tran tdiv1 when v(div)=$&vh rise=2
meas tran tdiv2 when v(div)=$&vh rise=3
let div_period_ns = (tdiv2-tdiv1)*1e9
echo "div_period_ns = $&div_period_ns"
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
echo "delay_tank_div_ps = $&delay_tank_div_ps"
echo "delay_quaddiv_ps = $&delay_quaddiv_ps"
echo "delay_cml2cmos_ps = $&delay_cml2cmos_ps"
echo "delay_tspc16_ps = $&delay_tspc16_ps"

* lane rising and falling edges after 30 ns
meas tran r0a   when v(clk0)=$&vh   rise=1 td=30n
meas tran f0    when v(clk0)=$&vh   fall=1 from=$&r0a to=34n
meas tran r0b   when v(clk0)=$&vh   rise=2 td=30n
meas tran r90   when v(clk90)=$&vh  rise=1 from=$&r0a to=34n
meas tran f90   when v(clk90)=$&vh  fall=1 from=$&r90 to=34n
meas tran r180  when v(clk180)=$&vh rise=1 from=$&r0a to=34n
meas tran f180  when v(clk180)=$&vh fall=1 from=$&r180 to=34n
meas tran r270  when v(clk270)=$&vh rise=1 from=$&r0a to=34n
meas tran f270  when v(clk270)=$&vh fall=1 from=$&r270 to=34n
let per = r0b-r0a
let duty0_pct   = (f0-r0a)/per*100
let duty90_pct  = (f90-r90)/per*100
let duty180_pct = (f180-r180)/per*100
let duty270_pct = (f270-r270)/per*100
let e1 = (r90-r0a)/per*360-90
let e2 = (r180-r90)/per*360-90
let e3 = (r270-r180)/per*360-90
let e4 = (r0b-r270)/per*360-90
compose errs values $&e1 $&e2 $&e3 $&e4
let quad_err_deg = vecmax(abs(errs))
let lane_period_ps = per*1e12
echo "lane_period_ps = $&lane_period_ps"
echo "duty0_pct = $&duty0_pct"
echo "duty90_pct = $&duty90_pct"
echo "duty180_pct = $&duty180_pct"
echo "duty270_pct = $&duty270_pct"
echo "quad_err_deg = $&quad_err_deg"
echo "spacing_0_90_deg = $&e1"
echo "spacing_90_180_deg = $&e2"
echo "spacing_180_270_deg = $&e3"
echo "spacing_270_0_deg = $&e4"
.endc

.end
