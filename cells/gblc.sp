*------------------------------------------------------------------------------
* gblc.sp  Gain-boosted LC core, two halves with shared tails
*------------------------------------------------------------------------------
* Topology after "A 167 uW 915 MHz Gain-Boosted LC VCO", section II.A (Fig. 5).
* The Gm gates are AC-coupled from the A-cell output because a DC-coupled
* complementary pair with both tails leaves under 0.1 V across each tail.
* The PMOS tail is fixed and the NMOS side is trimmed to it by xm5, whose gate
* is the Gm output common mode (section II.B). Referred to vss, that level
* sits near 0.5 V at every corner, so M3 and M4 each keep 0.3 to 0.4 V.
* No capacitor is placed on nsrc or psrc, so the common mode meets the tails'
* impedance and only the differential mode has loop gain.

.subckt gblc tank_p tank_n ibias en vdd vss

* enable
xeni    enb    en     vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenp    enb    en     vdd    vdd    sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff   pbias  en     vdd    vdd    sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaen    asrc   en     vss    vss    sg13_lv_nmos  w=60u  l=0.13u ng=15 as=10.9p ad=10.9p ps=69.4u pd=69.4u       $ footer, 15 mV at 1.45 mA
xahd    ahs    enb    vdd    vdd    sg13_lv_pmos  w=300u l=0.13u ng=60 as=52.4p ad=52.4p ps=357u  pd=357u        $ header, 8 mV at 1.45 mA

* standby levels
* In standby ain, ax and the Gm outputs are held near vdd/2, their levels when
* running, so that en moves no charge through Cc and C2 onto the tank.
xrk1    vdd    vmid   vss           rhigh         w=0.5u l=220u                                                  $ 600 kOhm, 1 uA
xrk2    vmid   vss    vss           rhigh         w=0.5u l=220u
xkp     ain_p  enb    vmid   vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkn     ain_n  enb    vmid   vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvoff   vcm    enb    vmid   vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias mirrors
xnd     ibias  ibias  vss    vss    sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 50 uA diode
xnleg   pbias  ibias  vss    vss    sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpd     pbias  pbias  vdd    vdd    sg13_lv_pmos  w=8u   l=0.5u  ng=2  as=2.72p ad=2.72p ps=17.4u pd=17.4u
xpleg   vbn    pbias  vdd    vdd    sg13_lv_pmos  w=8u   l=0.5u  ng=2  as=2.72p ad=2.72p ps=17.4u pd=17.4u
xnb     vbn    vbn    vss    vss    sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ vbn near 0.83 V, nsrc near 0.12 V

* Gm-cell tails
xpt     psrc   pbias  vdd    vdd    sg13_lv_pmos  w=290u l=0.26u ng=58 as=51p   ad=51p   ps=320u  pd=320u        $ 2.7 mA, sets the Gm current
xnt     nsrc   ibias  vss    vss    sg13_lv_nmos  w=202u l=0.5u  ng=50 as=35.7p ad=35.7p ps=228u  pd=228u        $ 1.9 mA, about 0.7 of xpt
xm5     nsrc   vcm    vss    vss    sg13_lv_nmos  w=60u  l=0.26u ng=15 as=10.9p ad=10.9p ps=69.4u pd=69.4u       $ takes the rest, vcm near 0.52 V
xcfm5   vcm    vss                  cap_cmim      w=29u  l=29u                                                   $ 1.3 pF, dominant pole of the CM loop

* Gm-cells
xm3p    gmo_p  bn_p   nsrc   vss    sg13_lv_nmos  w=28u  l=0.13u ng=7  as=5.44p ad=5.44p ps=34.7u pd=34.7u       $ gm/ID 7.5 at 1.36 mA, tables/gmid_nmos_tt.csv
xm4p    gmo_p  bp_p   psrc   vdd    sg13_lv_pmos  w=46u  l=0.13u ng=12 as=9.12p ad=9.12p ps=58.4u pd=58.4u       $ gm/ID 5.8 at 1.36 mA, tables/gmid_pmos_tt.csv
xm3n    gmo_n  bn_n   nsrc   vss    sg13_lv_nmos  w=28u  l=0.13u ng=7  as=5.44p ad=5.44p ps=34.7u pd=34.7u
xm4n    gmo_n  bp_n   psrc   vdd    sg13_lv_pmos  w=46u  l=0.13u ng=12 as=9.12p ad=9.12p ps=58.4u pd=58.4u

* Gm gate coupling
* The PMOS gates take their DC from nsrc, so that psrc sits one VSG above it
* and the PMOS tail keeps about 0.3 V.
xcnp    ax_p   bn_p                 cap_cmim      w=14u  l=14u                                                   $ 0.3 pF, about 4 x the M3 gate
xcnn    ax_n   bn_n                 cap_cmim      w=14u  l=14u
xrnp    bn_p   vbn    vss           rppd          w=0.5u l=10u                                                   $ 5 kOhm, so bn follows vbn at enable
xrnn    bn_n   vbn    vss           rppd          w=0.5u l=10u
xcbp    ax_p   bp_p                 cap_cmim      w=16u  l=16u                                                   $ 0.4 pF, about 4 x the M4 gate
xcbn    ax_n   bp_n                 cap_cmim      w=16u  l=16u
xrbp    bp_p   nsrc   vss           rppd          w=0.5u l=10u
xrbn    bp_n   nsrc   vss           rppd          w=0.5u l=10u

* Gm output common mode sense
xrcp    gmo_p  vcm    vss           rppd          w=0.5u l=40u                                                   $ 20 kOhm, light on the tank
xrcn    gmo_n  vcm    vss           rppd          w=0.5u l=40u

* coupling to the tank
xc2p    gmo_p  tank_p               cap_cmim      w=16u  l=16u                                                   $ 0.4 pF, well above the Gm drain C
xc2n    gmo_n  tank_n               cap_cmim      w=16u  l=16u

* A-cells
xccp    tank_p ain_p                cap_cmim      w=20u  l=20u                                                   $ 0.6 pF, 0.8 of the tank swing on ain
xccn    tank_n ain_n                cap_cmim      w=20u  l=20u
xrfp    ax_p   ain_p  vss           rppd          w=0.5u l=20u                                                   $ about 10 kOhm, light on the tank
xrfn    ax_n   ain_n  vss           rppd          w=0.5u l=20u
xm1p    ax_p   ain_p  asrc   vss    sg13_lv_nmos  w=45u  l=0.13u ng=11 as=8.5p  ad=8.5p  ps=54.3u pd=54.3u       $ 19 uA/um at tt, 0.50 mA at slow
xm2p    ax_p   ain_p  ahs    ahs    sg13_lv_pmos  w=68u  l=0.13u ng=17 as=13.2p ad=13.2p ps=84.6u pd=84.6u
xm1n    ax_n   ain_n  asrc   vss    sg13_lv_nmos  w=45u  l=0.13u ng=11 as=8.5p  ad=8.5p  ps=54.3u pd=54.3u
xm2n    ax_n   ain_n  ahs    ahs    sg13_lv_pmos  w=68u  l=0.13u ng=17 as=13.2p ad=13.2p ps=84.6u pd=84.6u
xral    ax_p   ax_n   vss           rhigh         w=4u   l=1.15u                                                  $ 0.44 kOhm, f_c 1.2 x f_osc at slow

* Miller neutralisation
* Each A-cell input also sees the opposite output through about the A-cell's
* own Cgd, which cancels most of the Miller capacitance in the differential
* mode. Without it the tank saw a Miller capacitance that shrinks as the
* A-cell saturates, and the frequency sat 4.7 to 8.6 % above the phase-balance
* equation at tt and fast.
xcxp    ax_n   ain_p                cap_cmim      w=5u   l=5u                                                    $ 40 fF
xcxn    ax_p   ain_n                cap_cmim      w=5u   l=5u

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
cwen    enb   vss   1f
cwah    ahs   vss   5f
cwmd    vmid  vss   2f
.ends gblc
