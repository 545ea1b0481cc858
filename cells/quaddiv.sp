*------------------------------------------------------------------------------
* quaddiv.sp  CML master-slave divide-by-two, quadrature outputs
*------------------------------------------------------------------------------
.subckt quaddiv ckp ckn ip in qp qn ibias en vdd vss

* input coupling
* The clock pairs take the tank through 400 fF and sit on their own bias vb,
* so the tank's DC level never reaches the tails.
xcp     ckp      gp       cap_cmim w=16u l=16u                                     ; 400 fF, about 4x the clock gates
xcn     ckn      gn       cap_cmim w=16u l=16u
xrgp    gp       vb       vss      rhigh w=0.5u l=3.6u                             ; 12 kohm, 6 ns with the coupling cap
xrgn    gn       vb       vss      rhigh w=0.5u l=3.6u

* clock bias
* vb hangs about 0.2 V under vdd, like the data pairs' sources, so the on
* clock device stays in triode and the off one turns off at every corner.
xps     vtop     enb      vdd      vdd  sg13_lv_pmos w=2u    l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrv1    vtop     vb       vss      rhigh w=0.5u l=5u                               ; 16 kohm
xdv     vb       vb       vx       vss  sg13_lv_nmos w=1.3u  l=0.13u       as=0.442p ad=0.442p ps=3.28u pd=3.28u  ; 13 uA, lifts vb with the NMOS threshold
xrv2    vx       vss      vss      rhigh w=0.5u l=9u                               ; 29 kohm
xcv     vb       vss      cap_cmim w=8u l=8u                                       ; 100 fF, holds vb against the 8 GHz ripple

* master latch, tracks while ckp is high
xm1     mtrack   gp       tailm    vss  sg13_lv_nmos w=32u   l=0.18u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u  ; 0.18 um for less length mismatch than 0.13 um, triode when on
xm2     mhold    gn       tailm    vss  sg13_lv_nmos w=32u   l=0.18u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
xm3     in       qn       mtrack   vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u  ; gm/ID 7 at 38 uA/um, tables/gmid_nmos_slow.csv
xm4     ip       qp       mtrack   vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
xm5     ip       in       mhold    vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u  ; as wide as the data pair, so the latch divides from 0.2 V at slow
xm6     in       ip       mhold    vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
xm7     tailm    ibias    vss      vss  sg13_lv_nmos w=84u   l=0.5u  ng=8  as=19.1p ad=16p ps=109u pd=87u    ; 18x the diode, 1.26 mA, 0.5 um long for matching

* slave latch, tracks while ckn is high
xs1     strack   gn       tails    vss  sg13_lv_nmos w=32u   l=0.18u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
xs2     shold    gp       tails    vss  sg13_lv_nmos w=32u   l=0.18u ng=4  as=8.48p ad=6.08p ps=50.1u pd=33.5u
xs3     qn       ip       strack   vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
xs4     qp       in       strack   vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
xs5     qp       qn       shold    vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
xs6     qn       qp       shold    vss  sg13_lv_nmos w=24u   l=0.13u ng=4  as=6.36p ad=4.56p ps=38.1u pd=25.5u
xs7     tails    ibias    vss      vss  sg13_lv_nmos w=84u   l=0.5u  ng=8  as=19.1p ad=16p ps=109u pd=87u

* loads
xr1     vdd      ip       vss      rppd w=2u l=4.6u                                ; 640 ohm, 0.81 V at full current
xr2     vdd      in       vss      rppd w=2u l=4.6u
xr3     vdd      qp       vss      rppd w=2u l=4.6u
xr4     vdd      qn       vss      rppd w=2u l=4.6u

* bias and enable
xb1     ibias    ibias    vss      vss  sg13_lv_nmos w=4.67u l=0.5u        as=1.59p ad=1.59p ps=10u pd=10u  ; gm/ID 8 at 70 uA, tables/gmid_nmos_tt.csv
xb2     ibias    enb      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3     enb      en       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4     enb      en       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends quaddiv
