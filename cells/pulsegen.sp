*------------------------------------------------------------------------------
* pulsegen.sp  Injection pulse on each rising reference edge
*------------------------------------------------------------------------------
* The pulse starts on start falling and ends on end rising, each a full-swing
* edge into its own device of the output gate, so a narrow pulse is never a
* runt inside the cell. The RC of XR1 and the code capacitors sets the width.

.subckt pulsegen ref wcode0 wcode1 inj_en inj vdd vss

* reference buffer
XN1   refb    ref     vss     vss  sg13_lv_nmos w=5u   l=0.13u ng=1  as=1.7p   ad=1.7p   ps=10.7u pd=10.7u  $ FO3 into refa and the ramp inverter, tables/fo4.csv
XP1   refb    ref     vdd     vdd  sg13_lv_pmos w=10u  l=0.13u ng=1  as=3.4p   ad=3.4p   ps=20.7u pd=20.7u  $ twice the NMOS, 173 against 352 uA/um, tables/gmid_*_tt.csv
XN2   refa    refb    vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=1  as=2.72p  ad=2.72p  ps=16.7u pd=16.7u  $ FO3 into the start inverter
XP2   refa    refb    vdd     vdd  sg13_lv_pmos w=16u  l=0.13u ng=1  as=5.44p  ad=5.44p  ps=32.7u pd=32.7u
XN3   start   refa    vss     vss  sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.12p  ad=4.08p  ps=38u   pd=25.4u  $ FO3 into XP16
XP3   start   refa    vdd     vdd  sg13_lv_pmos w=48u  l=0.13u ng=8  as=10.2p  ad=8.16p  ps=63.4u pd=50.7u

* width delay
XN4   ramp    refb    vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u
XP4   ramp    refb    vdd     vdd  sg13_lv_pmos w=16u  l=0.13u ng=1  as=5.44p  ad=5.44p  ps=32.7u pd=32.7u  $ wide, so the kit R and C set most of the width
XR1   ramp    delay   vss          rppd         w=0.5u l=0.6u                                                 $ about 0.45 kohm
XC0   delay   vss                  cap_cmim     w=4.3u l=4.3u                                                 $ 29 fF, width 40 ps at wcode 0 and tt
XC1   delay   plate0               cap_cmim     w=2.85u l=2.85u                                               $ 13 fF, about 10 ps
XC2   delay   plate1               cap_cmim     w=4.05u l=4.05u                                               $ 26 fF, about 20 ps
XN5   plate0  wcode0  vss     vss  sg13_lv_nmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ bottom-plate switch, an off plate floats
XN6   plate1  wcode1  vss     vss  sg13_lv_nmos w=3u   l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u pd=6.68u

* pulse end
* A high enb holds stop low and end high, so the output stays low while
* injection is off.
XN7   stop    delay   vss     vss  sg13_lv_nmos w=12u  l=0.13u ng=1  as=4.08p  ad=4.08p  ps=24.7u pd=24.7u  $ FO6 into the end inverter, its gate is part of the delay load
XN8   stop    enb     vss     vss  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XP7   stop    delay   pstop   vdd  sg13_lv_pmos w=3u   l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ small, stop rises while ref is low
XP8   pstop   enb     vdd     vdd  sg13_lv_pmos w=3u   l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u pd=6.68u
XN9   end     stop    vss     vss  sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.12p  ad=4.08p  ps=38u   pd=25.4u  $ FO3 into XP15 and XN15
XP9   end     stop    vdd     vdd  sg13_lv_pmos w=48u  l=0.13u ng=8  as=10.2p  ad=8.16p  ps=63.4u pd=50.7u

* enable latch
* Transparent while ref is low. inj_en moves just after a rising edge, so it is
* held through that pulse and reaches the gate at the falling edge.
XN10  enb     refb    nlatch  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XN11  nlatch  inj_en  vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XP10  enb     refa    platch  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XP11  platch  inj_en  vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XN12  enq     enb     vss     vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XP12  enq     enb     vdd     vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XN13  enb     refa    nkeep   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak keeper
XN14  nkeep   enq     vss     vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP13  enb     refb    pkeep   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP14  pkeep   enq     vdd     vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output gate
* XP15 is on before the pulse, so XP16 alone switches the rising edge.
XP15  pmid    end     vdd     vdd  sg13_lv_pmos w=96u  l=0.13u ng=12 as=19p    ad=16.3p  ps=117u  pd=100u   $ stacked pair drives 2 x 24 um of switch gate, 18 ps rise at tt
XP16  inj     start   pmid    vdd  sg13_lv_pmos w=96u  l=0.13u ng=12 as=19p    ad=16.3p  ps=117u  pd=100u
XN15  inj     end     vss     vss  sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.12p  ad=4.08p  ps=38u   pd=25.4u  $ 22 ps fall at tt
XN16  inj     start   vss     vss  sg13_lv_nmos w=3u   l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ holds inj low while ref is low

* wire loads (estimates)
Cw1   refb    vss     2f
Cw2   refa    vss     2f
Cw3   start   vss     3f
Cw4   ramp    vss     1f
Cw5   delay   vss     1f
Cw6   stop    vss     2f
Cw7   end     vss     3f
Cw8   enb     vss     1f
Cw9   enq     vss     1f
Cw10  pmid    vss     2f
Cw11  inj     vss     3f
Cw12  plate0  vss     0.5f
Cw13  plate1  vss     0.5f
Cw14  pstop   vss     1f

.ends pulsegen
