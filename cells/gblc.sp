*------------------------------------------------------------------------------
* gblc.sp  Gain-boosted LC core, two halves with shared tails
*------------------------------------------------------------------------------
* Topology after "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A (Fig. 5):
* a self-biased A-cell inverter with rf drives a Gm-cell, which is coupled to
* the tank through c2. The two Gm-cells share one NMOS and one PMOS tail, and
* no capacitor is placed on a shared source node, so the common mode meets
* the tails' impedance and only the differential mode has loop gain.
* The Gm gates are AC-coupled from the A-cell output, because a DC-coupled
* complementary pair with both tails leaves under 0.1 V across each tail at
* 1.2 V. The NMOS gates sit on vbn, the PMOS gates on the Gm output common
* mode (vcm).
* The Gm output common mode is held by xm5 (section II.B), a PMOS beside the
* fixed PMOS tail whose gate is vcm. Its gate capacitor makes that loop's
* pole dominant, because the Gm output node has a low-frequency pole too.

.subckt gblc tank_p tank_n ibias en vdd vss

* enable
xpoff   pbias en    vdd   vdd   sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.7u pd=4.7u
xvoff   vcm   en    vdd   vdd   sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.7u pd=4.7u
xaen    asrc  en    vss   vss   sg13_lv_nmos  w=60u  l=0.13u ng=15 as=11p   ad=10p   ps=82u  pd=76u  $ footer, 11 mV at 1.04 mA

* bias mirrors
xnd     ibias ibias vss   vss   sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.7u pd=8.7u  $ 50 uA diode
xnleg   pbias ibias vss   vss   sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.7u pd=8.7u
xpd     pbias pbias vdd   vdd   sg13_lv_pmos  w=8u   l=0.5u  ng=2  as=1.36p ad=1.36p ps=12u  pd=12u
xpleg   vbn   pbias vdd   vdd   sg13_lv_pmos  w=8u   l=0.5u  ng=2  as=1.36p ad=1.36p ps=12u  pd=12u
xnb     vbn   vbn   vss   vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.7u pd=1.7u  $ 50 uA, vbn near 0.8 V

* Gm-cell tails
xnt     nsrc  ibias vss   vss   sg13_lv_nmos  w=104u l=0.5u  ng=26 as=19p   ad=18p   ps=140u pd=134u $ 26 x the diode, 1.05 mA at 0.18 V
xpt     psrc  pbias vdd   vdd   sg13_lv_pmos  w=76u  l=0.26u ng=19 as=14p   ad=13p   ps=102u pd=96u  $ 0.66 mA at 0.23 V, xm5 adds the rest
xm5     psrc  vcm   vdd   vdd   sg13_lv_pmos  w=16u  l=0.26u ng=4  as=3.1p  ad=2.7p  ps=22u  pd=20u  $ trims the PMOS side to the NMOS tail
xcfm5   vcm   vdd               cap_cmim      w=29u  l=29u                                              $ 1.3 pF, dominant pole of the CM loop

* Gm-cells
xm3p    gmo_p bn_p  nsrc  vss   sg13_lv_nmos  w=24u  l=0.13u ng=6  as=4.4p  ad=4.1p  ps=34u  pd=32u  $ gm/ID 9.4 at 0.53 mA, small gate C for the A-cell
xm4p    gmo_p bp_p  psrc  vdd   sg13_lv_pmos  w=40u  l=0.13u ng=10 as=7.5p  ad=6.8p  ps=54u  pd=50u
xm3n    gmo_n bn_n  nsrc  vss   sg13_lv_nmos  w=24u  l=0.13u ng=6  as=4.4p  ad=4.1p  ps=34u  pd=32u
xm4n    gmo_n bp_n  psrc  vdd   sg13_lv_pmos  w=40u  l=0.13u ng=10 as=7.5p  ad=6.8p  ps=54u  pd=50u

* Gm gate coupling
xcnp    ax_p  bn_p              cap_cmim      w=10u  l=10u                                              $ 0.15 pF, about 3 x the M3 gate C
xcnn    ax_n  bn_n              cap_cmim      w=10u  l=10u
xrnp    bn_p  vbn   vss         rppd          w=0.5u l=40u                                              $ 20 kOhm
xrnn    bn_n  vbn   vss         rppd          w=0.5u l=40u
xcbp    ax_p  bp_p              cap_cmim      w=12u  l=12u                                              $ 0.2 pF, about 3 x the M4 gate C
xcbn    ax_n  bp_n              cap_cmim      w=12u  l=12u
xrbp    bp_p  vcm   vss         rppd          w=0.5u l=40u
xrbn    bp_n  vcm   vss         rppd          w=0.5u l=40u

* Gm output common mode sense
xrcp    gmo_p vcm   vss         rppd          w=0.5u l=40u                                              $ 20 kOhm, light on the tank
xrcn    gmo_n vcm   vss         rppd          w=0.5u l=40u

* coupling to the tank
xc2p    gmo_p tank_p            cap_cmim      w=16u  l=16u                                              $ 0.4 pF, well above the Gm drain C
xc2n    gmo_n tank_n            cap_cmim      w=16u  l=16u

* A-cells
xccp    tank_p ain_p            cap_cmim      w=14u  l=14u                                              $ 0.3 pF, about 3 x the A-cell input
xccn    tank_n ain_n            cap_cmim      w=14u  l=14u
xrfp    ax_p  ain_p vss         rppd          w=0.5u l=10u                                              $ about 5 kOhm
xrfn    ax_n  ain_n vss         rppd          w=0.5u l=10u
xm1p    ax_p  ain_p asrc  vss   sg13_lv_nmos  w=25u  l=0.13u ng=6  as=4.7p  ad=4.4p  ps=34u  pd=32u  $ gm/ID 10 at 0.52 mA, self-biased
xm2p    ax_p  ain_p vdd   vdd   sg13_lv_pmos  w=38u  l=0.13u ng=10 as=7.1p  ad=6.5p  ps=52u  pd=48u
xm1n    ax_n  ain_n asrc  vss   sg13_lv_nmos  w=25u  l=0.13u ng=6  as=4.7p  ad=4.4p  ps=34u  pd=32u
xm2n    ax_n  ain_n vdd   vdd   sg13_lv_pmos  w=38u  l=0.13u ng=10 as=7.1p  ad=6.5p  ps=52u  pd=48u
xral    ax_p  ax_n  vss         rppd          w=1.2u l=4u                                               $ about 0.9 kOhm, f_c near 1.2 f_osc

* wire loads
cwgp    gmo_p vss   10f
cwgn    gmo_n vss   10f
cwap    ax_p  vss   5f
cwan    ax_n  vss   5f
cwip    ain_p vss   3f
cwin    ain_n vss   3f
cwnp    bn_p  vss   3f
cwnn    bn_n  vss   3f
cwbp    bp_p  vss   3f
cwbn    bp_n  vss   3f
cwns    nsrc  vss   10f
cwps    psrc  vss   10f
cwas    asrc  vss   5f
cwcm    vcm   vss   2f
cwvb    vbn   vss   2f
cwpb    pbias vss   5f
cwib    ibias vss   5f
.ends gblc
