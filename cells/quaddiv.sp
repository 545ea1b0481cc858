*------------------------------------------------------------------------------
* quaddiv.sp  CML master-slave divide-by-two, quadrature outputs
*------------------------------------------------------------------------------
.subckt quaddiv ckp ckn ip in qp qn ibias en vdd vss

* The clock pairs sit on the tank's 0.6 V common mode, so the tails run near
* 0.11 to 0.17 V in triode and the tank's DC level sets part of the current.
* The tails are sized 24x the diode to leave 1 mA per latch at that headroom.

* master latch, tracks while ckp is high
xm1     mtrack   ckp      tailm    vss  sg13_lv_nmos w=32u   l=0.13u ng=6  as=7.68p ad=6.08p ps=45.5u pd=34.3u  ; gm/ID 11 at the crossing, tables/gmid_nmos_tt.csv
xm2     mhold    ckn      tailm    vss  sg13_lv_nmos w=32u   l=0.13u ng=6  as=7.68p ad=6.08p ps=45.5u pd=34.3u
xm3     in       qn       mtrack   vss  sg13_lv_nmos w=16u   l=0.13u ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; gm/ID 9, steers fully at 0.4 V swing
xm4     ip       qp       mtrack   vss  sg13_lv_nmos w=16u   l=0.13u ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u
xm5     ip       in       mhold    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; gm/ID 7, gm*R above 1 with a small load
xm6     in       ip       mhold    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xm7     tailm    ibias    vss      vss  sg13_lv_nmos w=96u   l=0.26u ng=16 as=20p   ad=18.2p ps=115u pd=102u  ; gm/ID 11.5, 24x the diode

* slave latch, tracks while ckn is high
xs1     strack   ckn      tails    vss  sg13_lv_nmos w=32u   l=0.13u ng=6  as=7.68p ad=6.08p ps=45.5u pd=34.3u
xs2     shold    ckp      tails    vss  sg13_lv_nmos w=32u   l=0.13u ng=6  as=7.68p ad=6.08p ps=45.5u pd=34.3u
xs3     qn       ip       strack   vss  sg13_lv_nmos w=16u   l=0.13u ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u
xs4     qp       in       strack   vss  sg13_lv_nmos w=16u   l=0.13u ng=2  as=5.44p ad=3.04p ps=33.4u pd=16.8u
xs5     qp       qn       shold    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xs6     qn       qp       shold    vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xs7     tails    ibias    vss      vss  sg13_lv_nmos w=96u   l=0.26u ng=16 as=20p   ad=18.2p ps=115u pd=102u

* loads
xr1     vdd      ip       vss      rppd w=2u l=3.6u                                                   ; 500 ohm
xr2     vdd      in       vss      rppd w=2u l=3.6u
xr3     vdd      qp       vss      rppd w=2u l=3.6u
xr4     vdd      qn       vss      rppd w=2u l=3.6u

* bias and enable
xb1     ibias    ibias    vss      vss  sg13_lv_nmos w=4u    l=0.26u       as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gm/ID 11 at 50 uA
xb2     ibias    enb      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3     enb      en       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4     enb      en       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire load estimates
cw1     ip       vss      4f
cw2     in       vss      4f
cw3     qp       vss      4f
cw4     qn       vss      4f
cw5     mtrack   vss      2f
cw6     mhold    vss      2f
cw7     strack   vss      2f
cw8     shold    vss      2f
cw9     tailm    vss      3f
cw10    tails    vss      3f
cw11    ibias    vss      2f
cw12    enb      vss      1f

.ends quaddiv
