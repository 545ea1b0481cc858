r9_tspc_reset  tspc16 reset state, release count and slip
*------------------------------------------------------------------------------
* r9_tspc_reset.sp  Counter reset, first div edge and slip
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
* 2 GHz CMOS clock with 40 ps edges behind 100 ohm, one source per counter.
* rst falls mid-way through a ck high phase on counter a and through a ck low
* phase on counter b. Each counter gets one 8 ns slip pulse, rising just before
* ck falls on a and in the middle of a ck low phase on b.
vdd      vdd       0  {vdd}
vcka     cksa      0  pulse(0 {vdd} 0.1n 40p 40p 210p 500p)
vckb     cksb      0  pulse(0 {vdd} 0.1n 40p 40p 210p 500p)
rcka     cksa      cka  100
rckb     cksb      ckb  100
vrsta    rstsa     0  pwl(0 {vdd} 3.23n {vdd} 3.27n 0)
vrstb    rstsb     0  pwl(0 {vdd} 3.48n {vdd} 3.52n 0)
rrsta    rstsa     rsta  1k
rrstb    rstsb     rstb  1k
vslip    slips     0  pwl(0 0 20.3n 0 20.34n {vdd} 28.3n {vdd} 28.34n 0)
vslipb   slipsb    0  pwl(0 0 20.48n 0 20.52n {vdd} 28.48n {vdd} 28.52n 0)
rslip    slips     slip  1k
rslipb   slipsb    slipb 1k

*------------------------------------------------------------------------------
* Counters
*------------------------------------------------------------------------------
xcnta    cka  slip  rsta  diva  cnta  vdd  0  tspc16
xcntb    ckb  slipb rstb  divb  cntb  vdd  0  tspc16

* bbpd and logic input estimates
cdiva    diva      0  10f
cdivb    divb      0  10f
ccnta    cnta      0  5f
ccntb    cntb      0  5f

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.option method=trap
.tran 2p 46n 0 5p

.control
run

* div held low while rst is high and ck runs
meas tran divmax_a max v(diva) from=0.2n to=3.2n
meas tran divmax_b max v(divb) from=0.2n to=3.45n
let r9_div_low = (divmax_a lt 0.12) and (divmax_b lt 0.12)
echo "r9_div_low = $&r9_div_low"

* ck rising edges from rst's fall up to the one that launches div, found as
* the last ck rising edge before the first stage's first rising edge
meas tran trst_a when v(rsta)=0.6 fall=1
meas tran trst_b when v(rstb)=0.6 fall=1
meas tran tck_a  when v(cka)=0.6 rise=1 from=$&trst_a to=46n
meas tran tck_b  when v(ckb)=0.6 rise=1 from=$&trst_b to=46n
meas tran tq1_a  when v(xcnta.q1)=0.6 rise=1 from=$&trst_a to=46n
meas tran tq1_b  when v(xcntb.q1)=0.6 rise=1 from=$&trst_b to=46n
meas tran tdiv_a when v(diva)=0.6 rise=1
meas tran tdiv_b when v(divb)=0.6 rise=1
let r9_ck_cycles_a = 1+floor((tq1_a-tck_a)/500p)
let r9_ck_cycles_b = 1+floor((tq1_b-tck_b)/500p)
let r9_ck_cycles = (r9_ck_cycles_a eq r9_ck_cycles_b)*r9_ck_cycles_a
let launch_a = tck_a+(r9_ck_cycles_a-1)*500p
let r9_launch_to_div_ps = (tdiv_a-launch_a)*1e12
echo "r9_ck_cycles_a = $&r9_ck_cycles_a"
echo "r9_ck_cycles_b = $&r9_ck_cycles_b"
echo "r9_ck_cycles = $&r9_ck_cycles"
echo "r9_launch_to_div_ps = $&r9_launch_to_div_ps"

* one slip on each counter, from div edges four periods apart so that the
* cnt stages are in the same state at both ends (their load moves div by 1 ps)
meas tran ta2 when v(diva)=0.6 rise=2
meas tran ta5 when v(diva)=0.6 rise=5
meas tran ta6 when v(diva)=0.6 rise=6
meas tran tb2 when v(divb)=0.6 rise=2
meas tran tb6 when v(divb)=0.6 rise=6
let slip_cycles_a = ((ta6-ta2)-32n)/500p
let slip_cycles_b = ((tb6-tb2)-32n)/500p
let slip_cycles = (slip_cycles_a+slip_cycles_b)/2
let period_after_ns = (ta6-ta5)*1e9
echo "slip_cycles_a = $&slip_cycles_a"
echo "slip_cycles_b = $&slip_cycles_b"
echo "slip_cycles = $&slip_cycles"
echo "div_period_after_slip_ns = $&period_after_ns"

* power of each counter after the slips, 30 to 46 ns
meas tran i_both avg i(vdd) from=30n to=46n
meas tran vs find v(vdd) at=30n
let p_tspc16_mw = -i_both*vs/2*1e3
echo "p_tspc16_mw = $&p_tspc16_mw"
.endc

.end
