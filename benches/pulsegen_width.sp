pulsegen width, edges and skip per wcode
*------------------------------------------------------------------------------
* pulsegen_width.sp  Pulse width, edges and skip per width code
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Stimulus
*------------------------------------------------------------------------------
* One pulsegen per width code, each with its own reference source and supply.
* The reference has 40 ps edges behind 50 ohm. inj_en falls 80 ps after the
* second rising edge, while that pulse is high, and rises again 300 ps after
* the third, so pulse 2 must be whole, pulse 3 absent and pulse 4 present.

.param period=8n

Ven     en_src   0        pwl(0 {vdd} 9.08n {vdd} 9.12n 0 17.30n 0 17.34n {vdd})
Ren     en_src   inj_en   200

Vw0     code0    0        0
Vw1     code1    0        {vdd}

.subckt refsource ref vdd
Vsrc    src      0        pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
Rsrc    src      ref      50
.ends

* The injection pair sits across a dummy tank at the 0.30 V of the tank's
* centre tap, with the tank's capacitance on each node.
.subckt loaded ref wcode0 wcode1 inj_en inj vdd
Xpg     ref      wcode0   wcode1   inj_en   inj   vdd   0   pulsegen
Xpair   tank_p   tank_n   inj      0        injpair
Ctankp  tank_p   0        1p
Ctankn  tank_n   0        1p
Rctp    tank_p   ct       2k
Rctn    tank_n   ct       2k
Vct     ct       0        0.3
Cwire   inj      0        4f                                                $ route to the pair, as in the top
.ends

Vdd0    vdd0     0        {vdd}
Vdd1    vdd1     0        {vdd}
Vdd2    vdd2     0        {vdd}
Vdd3    vdd3     0        {vdd}
Xs0     ref0     vdd0     refsource
Xs1     ref1     vdd1     refsource
Xs2     ref2     vdd2     refsource
Xs3     ref3     vdd3     refsource
Xg0     ref0     code0    code0    inj_en   inj0   vdd0   loaded
Xg1     ref1     code1    code0    inj_en   inj1   vdd1   loaded
Xg2     ref2     code0    code1    inj_en   inj2   vdd2   loaded
Xg3     ref3     code1    code1    inj_en   inj3   vdd3   loaded

*------------------------------------------------------------------------------
* Analysis
*------------------------------------------------------------------------------
.option method=trap
.tran 1p 33n 0 2p

.control
run
let half = vdd0[0] / 2
let low = vdd0[0] / 5
let high = vdd0[0] * 4 / 5
foreach k 0 1 2 3
  meas tran tdelay trig v(ref$k) val=$&half rise=1 targ v(inj$k) val=$&half rise=1
  meas tran twidth trig v(inj$k) val=$&half rise=1 targ v(inj$k) val=$&half fall=1
  meas tran twidth2 trig v(inj$k) val=$&half rise=2 targ v(inj$k) val=$&half fall=2
  meas tran twidth4 trig v(inj$k) val=$&half rise=3 targ v(inj$k) val=$&half fall=3
  meas tran trise trig v(inj$k) val=$&low rise=1 targ v(inj$k) val=$&high rise=1
  meas tran tfall trig v(inj$k) val=$&high fall=1 targ v(inj$k) val=$&low fall=1
  meas tran peak max v(inj$k) from=24n to=26n
  meas tran skipped max v(inj$k) from=17n to=19n
  meas tran supply avg i(vdd$k) from=0.5n to=8.5n
  let pg_delay_ps_w$k = tdelay * 1e12
  let pg_width_ps_w$k = twidth * 1e12
  let pg_width_held_ps_w$k = twidth2 * 1e12
  let pg_width_after_ps_w$k = twidth4 * 1e12
  let pg_rise_ps_w$k = trise * 1e12
  let pg_fall_ps_w$k = tfall * 1e12
  let pg_peak_v_w$k = peak
  let pg_skip_peak_v_w$k = skipped
  let pg_power_uw_w$k = -supply * vdd0[0] * 1e6
  print pg_delay_ps_w$k
  print pg_width_ps_w$k
  print pg_width_held_ps_w$k
  print pg_width_after_ps_w$k
  print pg_rise_ps_w$k
  print pg_fall_ps_w$k
  print pg_peak_v_w$k
  print pg_skip_peak_v_w$k
  print pg_power_uw_w$k
end
.endc
.end
