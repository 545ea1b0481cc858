*------------------------------------------------------------------------------
* pulsegen.sp  Injection pulse on each rising reference edge
*------------------------------------------------------------------------------
* The pulse starts on start falling and ends on end rising, each a full-swing
* edge into its own device of the output gate. It ends once XN4, an NMOS driven
* like the injection switch, has pulled the delay node through the NAND's
* threshold, so the width follows the switch's conductance over corners and the
* charge of one pulse holds within +-20 %.

.subckt pulsegen ref wcode0 wcode1 inj_en inj vdd vss

* reference buffer
XN1   refb    ref     vss     vss  sg13_lv_nmos w=5u   l=0.13u ng=1  as=1.7p   ad=1.7p   ps=10.7u pd=10.7u  $ FO3 into refa, tables/fo4.csv
XP1   refb    ref     vdd     vdd  sg13_lv_pmos w=10u  l=0.13u ng=1  as=3.4p   ad=3.4p   ps=20.7u pd=20.7u  $ twice the NMOS, 173 against 352 uA/um, tables/gmid_*_tt.csv
XN2   refa    refb    vss     vss  sg13_lv_nmos w=12u  l=0.13u ng=2  as=4.08p  ad=2.04p  ps=25.4u pd=12.7u  $ FO3 into the start inverter, the replica and the latch
XP2   refa    refb    vdd     vdd  sg13_lv_pmos w=24u  l=0.13u ng=4  as=6.12p  ad=4.08p  ps=38u   pd=25.4u
XN3   start   refa    vss     vss  sg13_lv_nmos w=24u  l=0.13u ng=4  as=6.12p  ad=4.08p  ps=38u   pd=25.4u  $ FO3 into XP16
XP3   start   refa    vdd     vdd  sg13_lv_pmos w=48u  l=0.13u ng=8  as=10.2p  ad=8.16p  ps=63.4u pd=50.7u

* width delay
XN4   delay   refa    vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.4u pd=8.68u  $ replica of the switch, its drive sets the width
XP4   delay   refa    vdd     vdd  sg13_lv_pmos w=3u   l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ precharge while ref is low
XC0   delay   vss                  cap_cmim     w=1.14u l=1.14u                                               $ 2.3 fF, the kit's smallest, the rest of the node is XP9
XC1   delay   plate0               cap_cmim     w=2.8u l=2.8u                                                 $ 12 fF, about 5 ps
XC2   delay   plate1               cap_cmim     w=4u   l=4u                                                   $ 24 fF, about 10 ps
XN5   plate0  wcode0  vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ bottom-plate switch, an off plate floats
XN6   plate1  wcode1  vss     vss  sg13_lv_nmos w=8u   l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.4u pd=8.68u

* pulse end
* end is NAND(delay, enq). A low enq holds end high, so the output stays low
* while injection is off.
XP9   end     delay   vdd     vdd  sg13_lv_pmos w=24u  l=0.13u ng=4  as=6.12p  ad=4.08p  ps=38u   pd=25.4u  $ one stage from the delay node, FO2.5 into XP15 and XN15
XP8   end     enq     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XN9   end     delay   nend    vss  sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ end falls while ref is low, untimed
XN8   nend    enq     vss     vss  sg13_lv_nmos w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u pd=8.68u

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
XP15  pmid    end     vdd     vdd  sg13_lv_pmos w=64u  l=0.13u ng=8  as=13.6p  ad=10.9p  ps=83.4u pd=66.7u  $ stacked pair into 2 x 14 um of switch gate
XP16  inj     start   pmid    vdd  sg13_lv_pmos w=64u  l=0.13u ng=8  as=13.6p  ad=10.9p  ps=83.4u pd=66.7u
XN15  inj     end     vss     vss  sg13_lv_nmos w=12u  l=0.13u ng=2  as=4.08p  ad=2.04p  ps=25.4u pd=12.7u  $ fall into the same gate
XN16  inj     start   vss     vss  sg13_lv_nmos w=3u   l=0.13u ng=1  as=1.02p  ad=1.02p  ps=6.68u pd=6.68u  $ holds inj low while ref is low

* wire loads (estimates)
Cw1   refb    vss     2f
Cw2   refa    vss     2f
Cw3   start   vss     3f
Cw4   delay   vss     1f
Cw5   nend    vss     0.5f
Cw7   end     vss     3f
Cw8   enb     vss     1f
Cw9   enq     vss     1f
Cw10  pmid    vss     2f
Cw11  inj     vss     3f
Cw12  plate0  vss     0.5f
Cw13  plate1  vss     0.5f

.ends pulsegen
