*------------------------------------------------------------------------------
* tank.sp  Band bank, varactor pair and centre-tap bias
*------------------------------------------------------------------------------
* A band unit is two cap_cmim plates with an NMOS switch between them. The
* unit sizes grow with the band index so that every band step is close to the
* same ratio. Each closed unit is held at vss by a small pull-down, because
* the switch's gate current otherwise lifts the floating unit nodes until
* the switch no longer conducts. Each open unit is held at vdd, which keeps
* the switch junctions reverse-biased over the whole swing.

.subckt tank tank_p tank_n ct band0 band1 band2 band3 band4 band5 band6 band7
+ band8 band9 band10 band11 band12 band13 band14 vtune vref vdd vss

* varactor pair
* Gate on vtune, source and drain on the tank, so a higher vtune gives more
* capacitance and a lower frequency.
xvp     tank_p vtune tank_p vss           sg13_lv_nmos   w=74u l=0.25u ng=8 rfmode=1                         $ 9 um fingers, Q 4.8 at Cmax at slow
+                                         as=14.2p ad=14.2p ps=93u pd=93u
xvn     tank_n vtune tank_n vss           sg13_lv_nmos   w=74u l=0.25u ng=8 rfmode=1
+                                         as=14.2p ad=14.2p ps=93u pd=93u

* centre-tap bias
* The centre tap hangs from vref, so the tank's DC is vref's 0.30 V. The 10 pF
* holds the common mode of both nodes from about 50 MHz upwards, where the
* core's common-mode conductance turns negative.
xrct    vref ct vss                       rppd           w=10u l=3.6u                                        $ 0.1 kOhm
xcct    ct vss                            cap_cmim       w=80u l=80u                                         $ 10 pF

* band bit inverters
* Each open unit's plates are held at vdd through 240 kOhm from its inverted
* bit. Left floating, they sat near 0 V and the tank's swing rectified
* through the switch junctions, so the open units' capacitance crept and the
* frequency rose by 14 MHz over the first 60 ns.
xbin0   bandb0 band0 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1                                 $ DC only, minimum
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip0   bandb0 band0 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin1   bandb1 band1 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip1   bandb1 band1 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin2   bandb2 band2 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip2   bandb2 band2 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin3   bandb3 band3 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip3   bandb3 band3 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin4   bandb4 band4 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip4   bandb4 band4 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin5   bandb5 band5 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip5   bandb5 band5 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin6   bandb6 band6 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip6   bandb6 band6 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin7   bandb7 band7 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip7   bandb7 band7 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin8   bandb8 band8 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip8   bandb8 band8 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin9   bandb9 band9 vss vss              sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip9   bandb9 band9 vdd vdd              sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin10  bandb10 band10 vss vss            sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip10  bandb10 band10 vdd vdd            sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin11  bandb11 band11 vss vss            sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip11  bandb11 band11 vdd vdd            sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin12  bandb12 band12 vss vss            sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip12  bandb12 band12 vdd vdd            sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin13  bandb13 band13 vss vss            sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip13  bandb13 band13 vdd vdd            sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u
xbin14  bandb14 band14 vss vss            sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xbip14  bandb14 band14 vdd vdd            sg13_lv_pmos   w=1u l=0.13u ng=1
+                                         as=0.34p ad=0.34p ps=2.7u pd=2.7u

* band units
xcp0    tank_p ua0                        cap_cmim       w=4.30u l=4.30u                                     $ 27.7 fF
xcn0    tank_n ub0                        cap_cmim       w=4.30u l=4.30u
xsw0    ua0 band0 ub0 vss                 sg13_lv_nmos   w=5.4u l=0.13u ng=3                                 $ Ron 124 Ohm, unit Q near 25 at 4 GHz
+                                         as=1.22p ad=1.22p ps=12.8u pd=12.8u
xpull0  ub0 band0 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1                                 $ holds the closed unit at vss
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua0   ua0 bandb0 vss                    rhigh          w=0.5u l=73.5u                                      $ 240 kOhm, open plates at vdd
xhub0   ub0 bandb0 vss                    rhigh          w=0.5u l=73.5u
xcp1    tank_p ua1                        cap_cmim       w=4.35u l=4.35u                                     $ 28.4 fF
xcn1    tank_n ub1                        cap_cmim       w=4.35u l=4.35u
xsw1    ua1 band1 ub1 vss                 sg13_lv_nmos   w=5.6u l=0.13u ng=3
+                                         as=1.27p ad=1.27p ps=13.2u pd=13.2u
xpull1  ub1 band1 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua1   ua1 bandb1 vss                    rhigh          w=0.5u l=73.5u
xhub1   ub1 bandb1 vss                    rhigh          w=0.5u l=73.5u
xcp2    tank_p ua2                        cap_cmim       w=4.39u l=4.39u                                     $ 28.9 fF
xcn2    tank_n ub2                        cap_cmim       w=4.39u l=4.39u
xsw2    ua2 band2 ub2 vss                 sg13_lv_nmos   w=5.7u l=0.13u ng=3
+                                         as=1.29p ad=1.29p ps=13.4u pd=13.4u
xpull2  ub2 band2 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua2   ua2 bandb2 vss                    rhigh          w=0.5u l=73.5u
xhub2   ub2 bandb2 vss                    rhigh          w=0.5u l=73.5u
xcp3    tank_p ua3                        cap_cmim       w=4.43u l=4.43u                                     $ 29.4 fF
xcn3    tank_n ub3                        cap_cmim       w=4.43u l=4.43u
xsw3    ua3 band3 ub3 vss                 sg13_lv_nmos   w=5.8u l=0.13u ng=3
+                                         as=1.31p ad=1.31p ps=13.6u pd=13.6u
xpull3  ub3 band3 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua3   ua3 bandb3 vss                    rhigh          w=0.5u l=73.5u
xhub3   ub3 bandb3 vss                    rhigh          w=0.5u l=73.5u
xcp4    tank_p ua4                        cap_cmim       w=4.48u l=4.48u                                     $ 30.1 fF
xcn4    tank_n ub4                        cap_cmim       w=4.48u l=4.48u
xsw4    ua4 band4 ub4 vss                 sg13_lv_nmos   w=5.9u l=0.13u ng=3
+                                         as=1.34p ad=1.34p ps=13.8u pd=13.8u
xpull4  ub4 band4 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua4   ua4 bandb4 vss                    rhigh          w=0.5u l=73.5u
xhub4   ub4 bandb4 vss                    rhigh          w=0.5u l=73.5u
xcp5    tank_p ua5                        cap_cmim       w=4.52u l=4.52u                                     $ 30.6 fF
xcn5    tank_n ub5                        cap_cmim       w=4.52u l=4.52u
xsw5    ua5 band5 ub5 vss                 sg13_lv_nmos   w=6.0u l=0.13u ng=3
+                                         as=1.36p ad=1.36p ps=14.0u pd=14.0u
xpull5  ub5 band5 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua5   ua5 bandb5 vss                    rhigh          w=0.5u l=73.5u
xhub5   ub5 bandb5 vss                    rhigh          w=0.5u l=73.5u
xcp6    tank_p ua6                        cap_cmim       w=4.57u l=4.57u                                     $ 31.3 fF
xcn6    tank_n ub6                        cap_cmim       w=4.57u l=4.57u
xsw6    ua6 band6 ub6 vss                 sg13_lv_nmos   w=6.2u l=0.13u ng=3
+                                         as=1.41p ad=1.41p ps=14.4u pd=14.4u
xpull6  ub6 band6 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua6   ua6 bandb6 vss                    rhigh          w=0.5u l=73.5u
xhub6   ub6 bandb6 vss                    rhigh          w=0.5u l=73.5u
xcp7    tank_p ua7                        cap_cmim       w=4.62u l=4.62u                                     $ 32.0 fF
xcn7    tank_n ub7                        cap_cmim       w=4.62u l=4.62u
xsw7    ua7 band7 ub7 vss                 sg13_lv_nmos   w=6.3u l=0.13u ng=3
+                                         as=1.43p ad=1.43p ps=14.6u pd=14.6u
xpull7  ub7 band7 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua7   ua7 bandb7 vss                    rhigh          w=0.5u l=73.5u
xhub7   ub7 bandb7 vss                    rhigh          w=0.5u l=73.5u
xcp8    tank_p ua8                        cap_cmim       w=4.67u l=4.67u                                     $ 32.7 fF
xcn8    tank_n ub8                        cap_cmim       w=4.67u l=4.67u
xsw8    ua8 band8 ub8 vss                 sg13_lv_nmos   w=6.4u l=0.13u ng=3
+                                         as=1.45p ad=1.45p ps=14.8u pd=14.8u
xpull8  ub8 band8 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua8   ua8 bandb8 vss                    rhigh          w=0.5u l=73.5u
xhub8   ub8 bandb8 vss                    rhigh          w=0.5u l=73.5u
xcp9    tank_p ua9                        cap_cmim       w=4.73u l=4.73u                                     $ 33.6 fF
xcn9    tank_n ub9                        cap_cmim       w=4.73u l=4.73u
xsw9    ua9 band9 ub9 vss                 sg13_lv_nmos   w=6.6u l=0.13u ng=3
+                                         as=1.50p ad=1.50p ps=15.2u pd=15.2u
xpull9  ub9 band9 vss vss                 sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua9   ua9 bandb9 vss                    rhigh          w=0.5u l=73.5u
xhub9   ub9 bandb9 vss                    rhigh          w=0.5u l=73.5u
xcp10   tank_p ua10                       cap_cmim       w=4.78u l=4.78u                                     $ 34.3 fF
xcn10   tank_n ub10                       cap_cmim       w=4.78u l=4.78u
xsw10   ua10 band10 ub10 vss              sg13_lv_nmos   w=6.7u l=0.13u ng=3
+                                         as=1.52p ad=1.52p ps=15.4u pd=15.4u
xpull10 ub10 band10 vss vss               sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua10  ua10 bandb10 vss                  rhigh          w=0.5u l=73.5u
xhub10  ub10 bandb10 vss                  rhigh          w=0.5u l=73.5u
xcp11   tank_p ua11                       cap_cmim       w=4.83u l=4.83u                                     $ 35.0 fF
xcn11   tank_n ub11                       cap_cmim       w=4.83u l=4.83u
xsw11   ua11 band11 ub11 vss              sg13_lv_nmos   w=6.9u l=0.13u ng=3
+                                         as=1.56p ad=1.56p ps=15.8u pd=15.8u
xpull11 ub11 band11 vss vss               sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua11  ua11 bandb11 vss                  rhigh          w=0.5u l=73.5u
xhub11  ub11 bandb11 vss                  rhigh          w=0.5u l=73.5u
xcp12   tank_p ua12                       cap_cmim       w=4.88u l=4.88u                                     $ 35.7 fF
xcn12   tank_n ub12                       cap_cmim       w=4.88u l=4.88u
xsw12   ua12 band12 ub12 vss              sg13_lv_nmos   w=7.0u l=0.13u ng=4
+                                         as=1.49p ad=1.49p ps=16.0u pd=16.0u
xpull12 ub12 band12 vss vss               sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua12  ua12 bandb12 vss                  rhigh          w=0.5u l=73.5u
xhub12  ub12 bandb12 vss                  rhigh          w=0.5u l=73.5u
xcp13   tank_p ua13                       cap_cmim       w=4.93u l=4.93u                                     $ 36.5 fF
xcn13   tank_n ub13                       cap_cmim       w=4.93u l=4.93u
xsw13   ua13 band13 ub13 vss              sg13_lv_nmos   w=7.2u l=0.13u ng=4
+                                         as=1.53p ad=1.53p ps=16.4u pd=16.4u
xpull13 ub13 band13 vss vss               sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua13  ua13 bandb13 vss                  rhigh          w=0.5u l=73.5u
xhub13  ub13 bandb13 vss                  rhigh          w=0.5u l=73.5u
xcp14   tank_p ua14                       cap_cmim       w=5.00u l=5.00u                                     $ 37.5 fF
xcn14   tank_n ub14                       cap_cmim       w=5.00u l=5.00u
xsw14   ua14 band14 ub14 vss              sg13_lv_nmos   w=7.3u l=0.13u ng=4
+                                         as=1.55p ad=1.55p ps=16.6u pd=16.6u
xpull14 ub14 band14 vss vss               sg13_lv_nmos   w=0.5u l=0.13u ng=1
+                                         as=0.17p ad=0.17p ps=1.7u pd=1.7u
xhua14  ua14 bandb14 vss                  rhigh          w=0.5u l=73.5u
xhub14  ub14 bandb14 vss                  rhigh          w=0.5u l=73.5u

* wire loads
cwtp    tank_p vss                        10f                                                                $ wire
cwtn    tank_n vss                        10f
cwct    ct vss                            5f
cwvt    vtune vss                         10f
cwa0    ua0 vss                           1f
cwb0    ub0 vss                           1f
cwa1    ua1 vss                           1f
cwb1    ub1 vss                           1f
cwa2    ua2 vss                           1f
cwb2    ub2 vss                           1f
cwa3    ua3 vss                           1f
cwb3    ub3 vss                           1f
cwa4    ua4 vss                           1f
cwb4    ub4 vss                           1f
cwa5    ua5 vss                           1f
cwb5    ub5 vss                           1f
cwa6    ua6 vss                           1f
cwb6    ub6 vss                           1f
cwa7    ua7 vss                           1f
cwb7    ub7 vss                           1f
cwa8    ua8 vss                           1f
cwb8    ub8 vss                           1f
cwa9    ua9 vss                           1f
cwb9    ub9 vss                           1f
cwa10   ua10 vss                          1f
cwb10   ub10 vss                          1f
cwa11   ua11 vss                          1f
cwb11   ub11 vss                          1f
cwa12   ua12 vss                          1f
cwb12   ub12 vss                          1f
cwa13   ua13 vss                          1f
cwb13   ub13 vss                          1f
cwa14   ua14 vss                          1f
cwb14   ub14 vss                          1f
.ends tank
