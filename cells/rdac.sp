*------------------------------------------------------------------------------
* rdac.sp  Ten-bit two-level resistor-string DAC for vtune
*------------------------------------------------------------------------------
.subckt rdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vtune en vdd vss
+ rbottom=1.0k rtop=15.4k

*------------------------------------------------------------------------------
* Code complements
*------------------------------------------------------------------------------
XNinv0     dac0b     dac0   vss       vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 16 switch gates
XPinv0     dac0b     dac0   vdd       vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNinv1     dac1b     dac1   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 8 switch gates
XPinv1     dac1b     dac1   vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv2     dac2b     dac2   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 4 switch gates
XPinv2     dac2b     dac2   vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv3     dac3b     dac3   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2 switch gates
XPinv3     dac3b     dac3   vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv4     dac4b     dac4   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 1 switch gate
XPinv4     dac4b     dac4   vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv5     dac5b     dac5   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 32 switch gates
XPinv5     dac5b     dac5   vdd       vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNinv6     dac6b     dac6   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives 16 switch gates
XPinv6     dac6b     dac6   vdd       vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNinv7     dac7b     dac7   vss       vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives 8 switch gates
XPinv7     dac7b     dac7   vdd       vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNinv8     dac8b     dac8   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 4 switch gates
XPinv8     dac8b     dac8   vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv9     dac9b     dac9   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives 2 switch gates
XPinv9     dac9b     dac9   vdd       vdd  sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* Coarse string
*------------------------------------------------------------------------------
* rbottom and rtop set vtune at codes 0 and 1023. Their lengths take off the
* 70 Ohm of the two contact heads, and 260 Ohm/sq is the typical sheet.
XRtop      vdd       c32    vss            rppd         w=1u   l={(rtop-70)/260*1u}
XRc31      c32       c31    vss            rppd         w=3u   l=3.3u  $ 310 Ohm, 45 uA through the string
XRc30      c31       c30    vss            rppd         w=3u   l=3.3u
XRc29      c30       c29    vss            rppd         w=3u   l=3.3u
XRc28      c29       c28    vss            rppd         w=3u   l=3.3u
XRc27      c28       c27    vss            rppd         w=3u   l=3.3u
XRc26      c27       c26    vss            rppd         w=3u   l=3.3u
XRc25      c26       c25    vss            rppd         w=3u   l=3.3u
XRc24      c25       c24    vss            rppd         w=3u   l=3.3u
XRc23      c24       c23    vss            rppd         w=3u   l=3.3u
XRc22      c23       c22    vss            rppd         w=3u   l=3.3u
XRc21      c22       c21    vss            rppd         w=3u   l=3.3u
XRc20      c21       c20    vss            rppd         w=3u   l=3.3u
XRc19      c20       c19    vss            rppd         w=3u   l=3.3u
XRc18      c19       c18    vss            rppd         w=3u   l=3.3u
XRc17      c18       c17    vss            rppd         w=3u   l=3.3u
XRc16      c17       c16    vss            rppd         w=3u   l=3.3u
XRc15      c16       c15    vss            rppd         w=3u   l=3.3u
XRc14      c15       c14    vss            rppd         w=3u   l=3.3u
XRc13      c14       c13    vss            rppd         w=3u   l=3.3u
XRc12      c13       c12    vss            rppd         w=3u   l=3.3u
XRc11      c12       c11    vss            rppd         w=3u   l=3.3u
XRc10      c11       c10    vss            rppd         w=3u   l=3.3u
XRc9       c10       c9     vss            rppd         w=3u   l=3.3u
XRc8       c9        c8     vss            rppd         w=3u   l=3.3u
XRc7       c8        c7     vss            rppd         w=3u   l=3.3u
XRc6       c7        c6     vss            rppd         w=3u   l=3.3u
XRc5       c6        c5     vss            rppd         w=3u   l=3.3u
XRc4       c5        c4     vss            rppd         w=3u   l=3.3u
XRc3       c4        c3     vss            rppd         w=3u   l=3.3u
XRc2       c3        c2     vss            rppd         w=3u   l=3.3u
XRc1       c2        c1     vss            rppd         w=3u   l=3.3u
XRc0       c1        c0     vss            rppd         w=3u   l=3.3u
XRbottom   c0        foot   vss            rppd         w=1u   l={(rbottom-70)/260*1u}
XNfoot     foot      en     vss       vss  sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ cuts the string in standby

*------------------------------------------------------------------------------
* Bottom tree
*------------------------------------------------------------------------------
* Selects coarse node k = dac[9:5]. The upper half gets wide, longer switches
* because their gate drive falls as the string rises.
* The lower half stays small, since every switch gate couples its code edge
* into the string.
XNbot1_0   c0        dac5b  bot1_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2.6 kOhm at 0.45 V, slow
XNbot1_1   c1        dac5   bot1_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_2   c2        dac5b  bot1_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_3   c3        dac5   bot1_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_4   c4        dac5b  bot1_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_5   c5        dac5   bot1_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_6   c6        dac5b  bot1_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_7   c7        dac5   bot1_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_8   c8        dac5b  bot1_4    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_9   c9        dac5   bot1_4    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_10  c10       dac5b  bot1_5    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_11  c11       dac5   bot1_5    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_12  c12       dac5b  bot1_6    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_13  c13       dac5   bot1_6    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_14  c14       dac5b  bot1_7    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_15  c15       dac5   bot1_7    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot1_16  c16       dac5b  bot1_8    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_17  c17       dac5   bot1_8    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_18  c18       dac5b  bot1_9    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_19  c19       dac5   bot1_9    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_20  c20       dac5b  bot1_10   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_21  c21       dac5   bot1_10   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_22  c22       dac5b  bot1_11   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_23  c23       dac5   bot1_11   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_24  c24       dac5b  bot1_12   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_25  c25       dac5   bot1_12   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_26  c26       dac5b  bot1_13   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_27  c27       dac5   bot1_13   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_28  c28       dac5b  bot1_14   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_29  c29       dac5   bot1_14   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_30  c30       dac5b  bot1_15   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot1_31  c31       dac5   bot1_15   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_0   bot1_0    dac6b  bot2_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_1   bot1_1    dac6   bot2_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_2   bot1_2    dac6b  bot2_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_3   bot1_3    dac6   bot2_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_4   bot1_4    dac6b  bot2_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_5   bot1_5    dac6   bot2_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_6   bot1_6    dac6b  bot2_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_7   bot1_7    dac6   bot2_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot2_8   bot1_8    dac6b  bot2_4    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_9   bot1_9    dac6   bot2_4    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_10  bot1_10   dac6b  bot2_5    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_11  bot1_11   dac6   bot2_5    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_12  bot1_12   dac6b  bot2_6    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_13  bot1_13   dac6   bot2_6    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_14  bot1_14   dac6b  bot2_7    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot2_15  bot1_15   dac6   bot2_7    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot3_0   bot2_0    dac7b  bot3_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot3_1   bot2_1    dac7   bot3_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot3_2   bot2_2    dac7b  bot3_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot3_3   bot2_3    dac7   bot3_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot3_4   bot2_4    dac7b  bot3_2    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot3_5   bot2_5    dac7   bot3_2    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot3_6   bot2_6    dac7b  bot3_3    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot3_7   bot2_7    dac7   bot3_3    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot4_0   bot3_0    dac8b  bot4_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot4_1   bot3_1    dac8   bot4_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot4_2   bot3_2    dac8b  bot4_1    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot4_3   bot3_3    dac8   bot4_1    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNbot5_0   bot4_0    dac9b  bottom    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbot5_1   bot4_1    dac9   bottom    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

*------------------------------------------------------------------------------
* Top tree
*------------------------------------------------------------------------------
* Selects coarse node k + 1, sized like the bottom tree.
XNtop1_0   c1        dac5b  top1_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as the bottom tree
XNtop1_1   c2        dac5   top1_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_2   c3        dac5b  top1_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_3   c4        dac5   top1_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_4   c5        dac5b  top1_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_5   c6        dac5   top1_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_6   c7        dac5b  top1_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_7   c8        dac5   top1_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_8   c9        dac5b  top1_4    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_9   c10       dac5   top1_4    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_10  c11       dac5b  top1_5    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_11  c12       dac5   top1_5    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_12  c13       dac5b  top1_6    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_13  c14       dac5   top1_6    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_14  c15       dac5b  top1_7    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_15  c16       dac5   top1_7    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop1_16  c17       dac5b  top1_8    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_17  c18       dac5   top1_8    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_18  c19       dac5b  top1_9    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_19  c20       dac5   top1_9    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_20  c21       dac5b  top1_10   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_21  c22       dac5   top1_10   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_22  c23       dac5b  top1_11   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_23  c24       dac5   top1_11   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_24  c25       dac5b  top1_12   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_25  c26       dac5   top1_12   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_26  c27       dac5b  top1_13   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_27  c28       dac5   top1_13   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_28  c29       dac5b  top1_14   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_29  c30       dac5   top1_14   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_30  c31       dac5b  top1_15   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop1_31  c32       dac5   top1_15   vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_0   top1_0    dac6b  top2_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_1   top1_1    dac6   top2_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_2   top1_2    dac6b  top2_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_3   top1_3    dac6   top2_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_4   top1_4    dac6b  top2_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_5   top1_5    dac6   top2_2    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_6   top1_6    dac6b  top2_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_7   top1_7    dac6   top2_3    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop2_8   top1_8    dac6b  top2_4    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_9   top1_9    dac6   top2_4    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_10  top1_10   dac6b  top2_5    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_11  top1_11   dac6   top2_5    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_12  top1_12   dac6b  top2_6    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_13  top1_13   dac6   top2_6    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_14  top1_14   dac6b  top2_7    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop2_15  top1_15   dac6   top2_7    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop3_0   top2_0    dac7b  top3_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop3_1   top2_1    dac7   top3_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop3_2   top2_2    dac7b  top3_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop3_3   top2_3    dac7   top3_1    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop3_4   top2_4    dac7b  top3_2    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop3_5   top2_5    dac7   top3_2    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop3_6   top2_6    dac7b  top3_3    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop3_7   top2_7    dac7   top3_3    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop4_0   top3_0    dac8b  top4_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop4_1   top3_1    dac8   top4_0    vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop4_2   top3_2    dac8b  top4_1    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop4_3   top3_3    dac8   top4_1    vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNtop5_0   top4_0    dac9b  top       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNtop5_1   top4_1    dac9   top       vss  sg13_lv_nmos w=6u l=0.26u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

*------------------------------------------------------------------------------
* Fine string
*------------------------------------------------------------------------------
* Each unit is far above the two tree paths that feed it, so the step across
* a coarse boundary stays near one LSB.
XRf0       f1        bottom vss            rppd         w=0.5u l=4.67u  $ 2.5 kOhm, keeps vtune's source low; 0.4 % load on a segment
XRf1       f2        f1     vss            rppd         w=0.5u l=4.67u
XRf2       f3        f2     vss            rppd         w=0.5u l=4.67u
XRf3       f4        f3     vss            rppd         w=0.5u l=4.67u
XRf4       f5        f4     vss            rppd         w=0.5u l=4.67u
XRf5       f6        f5     vss            rppd         w=0.5u l=4.67u
XRf6       f7        f6     vss            rppd         w=0.5u l=4.67u
XRf7       f8        f7     vss            rppd         w=0.5u l=4.67u
XRf8       f9        f8     vss            rppd         w=0.5u l=4.67u
XRf9       f10       f9     vss            rppd         w=0.5u l=4.67u
XRf10      f11       f10    vss            rppd         w=0.5u l=4.67u
XRf11      f12       f11    vss            rppd         w=0.5u l=4.67u
XRf12      f13       f12    vss            rppd         w=0.5u l=4.67u
XRf13      f14       f13    vss            rppd         w=0.5u l=4.67u
XRf14      f15       f14    vss            rppd         w=0.5u l=4.67u
XRf15      f16       f15    vss            rppd         w=0.5u l=4.67u
XRf16      f17       f16    vss            rppd         w=0.5u l=4.67u
XRf17      f18       f17    vss            rppd         w=0.5u l=4.67u
XRf18      f19       f18    vss            rppd         w=0.5u l=4.67u
XRf19      f20       f19    vss            rppd         w=0.5u l=4.67u
XRf20      f21       f20    vss            rppd         w=0.5u l=4.67u
XRf21      f22       f21    vss            rppd         w=0.5u l=4.67u
XRf22      f23       f22    vss            rppd         w=0.5u l=4.67u
XRf23      f24       f23    vss            rppd         w=0.5u l=4.67u
XRf24      f25       f24    vss            rppd         w=0.5u l=4.67u
XRf25      f26       f25    vss            rppd         w=0.5u l=4.67u
XRf26      f27       f26    vss            rppd         w=0.5u l=4.67u
XRf27      f28       f27    vss            rppd         w=0.5u l=4.67u
XRf28      f29       f28    vss            rppd         w=0.5u l=4.67u
XRf29      f30       f29    vss            rppd         w=0.5u l=4.67u
XRf30      f31       f30    vss            rppd         w=0.5u l=4.67u
XRf31      top       f31    vss            rppd         w=0.5u l=4.67u

*------------------------------------------------------------------------------
* Fine tree
*------------------------------------------------------------------------------
* Carries no DC current. Narrow switches keep the error from their gate
* leakage, which flows out through the fine string, near 0.1 LSB at tt.
XNfine1_0  bottom    dac0b  fine1_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gate area against leakage
XNfine1_1  f1        dac0   fine1_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_2  f2        dac0b  fine1_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_3  f3        dac0   fine1_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_4  f4        dac0b  fine1_2   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_5  f5        dac0   fine1_2   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_6  f6        dac0b  fine1_3   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_7  f7        dac0   fine1_3   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_8  f8        dac0b  fine1_4   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_9  f9        dac0   fine1_4   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_10 f10       dac0b  fine1_5   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_11 f11       dac0   fine1_5   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_12 f12       dac0b  fine1_6   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_13 f13       dac0   fine1_6   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_14 f14       dac0b  fine1_7   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_15 f15       dac0   fine1_7   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_16 f16       dac0b  fine1_8   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_17 f17       dac0   fine1_8   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_18 f18       dac0b  fine1_9   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_19 f19       dac0   fine1_9   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_20 f20       dac0b  fine1_10  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_21 f21       dac0   fine1_10  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_22 f22       dac0b  fine1_11  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_23 f23       dac0   fine1_11  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_24 f24       dac0b  fine1_12  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_25 f25       dac0   fine1_12  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_26 f26       dac0b  fine1_13  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_27 f27       dac0   fine1_13  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_28 f28       dac0b  fine1_14  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_29 f29       dac0   fine1_14  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_30 f30       dac0b  fine1_15  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine1_31 f31       dac0   fine1_15  vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_0  fine1_0   dac1b  fine2_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_1  fine1_1   dac1   fine2_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_2  fine1_2   dac1b  fine2_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_3  fine1_3   dac1   fine2_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_4  fine1_4   dac1b  fine2_2   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_5  fine1_5   dac1   fine2_2   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_6  fine1_6   dac1b  fine2_3   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_7  fine1_7   dac1   fine2_3   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_8  fine1_8   dac1b  fine2_4   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_9  fine1_9   dac1   fine2_4   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_10 fine1_10  dac1b  fine2_5   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_11 fine1_11  dac1   fine2_5   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_12 fine1_12  dac1b  fine2_6   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_13 fine1_13  dac1   fine2_6   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_14 fine1_14  dac1b  fine2_7   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine2_15 fine1_15  dac1   fine2_7   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_0  fine2_0   dac2b  fine3_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_1  fine2_1   dac2   fine3_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_2  fine2_2   dac2b  fine3_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_3  fine2_3   dac2   fine3_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_4  fine2_4   dac2b  fine3_2   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_5  fine2_5   dac2   fine3_2   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_6  fine2_6   dac2b  fine3_3   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine3_7  fine2_7   dac2   fine3_3   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine4_0  fine3_0   dac3b  fine4_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine4_1  fine3_1   dac3   fine4_0   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine4_2  fine3_2   dac3b  fine4_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine4_3  fine3_3   dac3   fine4_1   vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine5_0  fine4_0   dac4b  tap       vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfine5_1  fine4_1   dac4   tap       vss  sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* Output filter
*------------------------------------------------------------------------------
XRfilter   tap       vtune  vss            rppd         w=0.5u l=19.1u  $ 10 kOhm
XCfilter   vtune     vss                   cap_cmim     w=25.8u l=25.8u  $ 1 pF, near 5 MHz with XRfilter and the string

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
Cwbot1_0   bot1_0    vss    2f
Cwbot1_1   bot1_1    vss    2f
Cwbot1_2   bot1_2    vss    2f
Cwbot1_3   bot1_3    vss    2f
Cwbot1_4   bot1_4    vss    2f
Cwbot1_5   bot1_5    vss    2f
Cwbot1_6   bot1_6    vss    2f
Cwbot1_7   bot1_7    vss    2f
Cwbot1_8   bot1_8    vss    2f
Cwbot1_9   bot1_9    vss    2f
Cwbot1_10  bot1_10   vss    2f
Cwbot1_11  bot1_11   vss    2f
Cwbot1_12  bot1_12   vss    2f
Cwbot1_13  bot1_13   vss    2f
Cwbot1_14  bot1_14   vss    2f
Cwbot1_15  bot1_15   vss    2f
Cwbot2_0   bot2_0    vss    2f
Cwbot2_1   bot2_1    vss    2f
Cwbot2_2   bot2_2    vss    2f
Cwbot2_3   bot2_3    vss    2f
Cwbot2_4   bot2_4    vss    2f
Cwbot2_5   bot2_5    vss    2f
Cwbot2_6   bot2_6    vss    2f
Cwbot2_7   bot2_7    vss    2f
Cwbot3_0   bot3_0    vss    2f
Cwbot3_1   bot3_1    vss    2f
Cwbot3_2   bot3_2    vss    2f
Cwbot3_3   bot3_3    vss    2f
Cwbot4_0   bot4_0    vss    2f
Cwbot4_1   bot4_1    vss    2f
Cwbottom   bottom    vss    2f
Cwc0       c0        vss    2f
Cwc1       c1        vss    2f
Cwc2       c2        vss    2f
Cwc3       c3        vss    2f
Cwc4       c4        vss    2f
Cwc5       c5        vss    2f
Cwc6       c6        vss    2f
Cwc7       c7        vss    2f
Cwc8       c8        vss    2f
Cwc9       c9        vss    2f
Cwc10      c10       vss    2f
Cwc11      c11       vss    2f
Cwc12      c12       vss    2f
Cwc13      c13       vss    2f
Cwc14      c14       vss    2f
Cwc15      c15       vss    2f
Cwc16      c16       vss    2f
Cwc17      c17       vss    2f
Cwc18      c18       vss    2f
Cwc19      c19       vss    2f
Cwc20      c20       vss    2f
Cwc21      c21       vss    2f
Cwc22      c22       vss    2f
Cwc23      c23       vss    2f
Cwc24      c24       vss    2f
Cwc25      c25       vss    2f
Cwc26      c26       vss    2f
Cwc27      c27       vss    2f
Cwc28      c28       vss    2f
Cwc29      c29       vss    2f
Cwc30      c30       vss    2f
Cwc31      c31       vss    2f
Cwc32      c32       vss    2f
Cwdac0b    dac0b     vss    2f
Cwdac1b    dac1b     vss    2f
Cwdac2b    dac2b     vss    2f
Cwdac3b    dac3b     vss    2f
Cwdac4b    dac4b     vss    2f
Cwdac5b    dac5b     vss    2f
Cwdac6b    dac6b     vss    2f
Cwdac7b    dac7b     vss    2f
Cwdac8b    dac8b     vss    2f
Cwdac9b    dac9b     vss    2f
Cwf1       f1        vss    2f
Cwf2       f2        vss    2f
Cwf3       f3        vss    2f
Cwf4       f4        vss    2f
Cwf5       f5        vss    2f
Cwf6       f6        vss    2f
Cwf7       f7        vss    2f
Cwf8       f8        vss    2f
Cwf9       f9        vss    2f
Cwf10      f10       vss    2f
Cwf11      f11       vss    2f
Cwf12      f12       vss    2f
Cwf13      f13       vss    2f
Cwf14      f14       vss    2f
Cwf15      f15       vss    2f
Cwf16      f16       vss    2f
Cwf17      f17       vss    2f
Cwf18      f18       vss    2f
Cwf19      f19       vss    2f
Cwf20      f20       vss    2f
Cwf21      f21       vss    2f
Cwf22      f22       vss    2f
Cwf23      f23       vss    2f
Cwf24      f24       vss    2f
Cwf25      f25       vss    2f
Cwf26      f26       vss    2f
Cwf27      f27       vss    2f
Cwf28      f28       vss    2f
Cwf29      f29       vss    2f
Cwf30      f30       vss    2f
Cwf31      f31       vss    2f
Cwfine1_0  fine1_0   vss    2f
Cwfine1_1  fine1_1   vss    2f
Cwfine1_2  fine1_2   vss    2f
Cwfine1_3  fine1_3   vss    2f
Cwfine1_4  fine1_4   vss    2f
Cwfine1_5  fine1_5   vss    2f
Cwfine1_6  fine1_6   vss    2f
Cwfine1_7  fine1_7   vss    2f
Cwfine1_8  fine1_8   vss    2f
Cwfine1_9  fine1_9   vss    2f
Cwfine1_10 fine1_10  vss    2f
Cwfine1_11 fine1_11  vss    2f
Cwfine1_12 fine1_12  vss    2f
Cwfine1_13 fine1_13  vss    2f
Cwfine1_14 fine1_14  vss    2f
Cwfine1_15 fine1_15  vss    2f
Cwfine2_0  fine2_0   vss    2f
Cwfine2_1  fine2_1   vss    2f
Cwfine2_2  fine2_2   vss    2f
Cwfine2_3  fine2_3   vss    2f
Cwfine2_4  fine2_4   vss    2f
Cwfine2_5  fine2_5   vss    2f
Cwfine2_6  fine2_6   vss    2f
Cwfine2_7  fine2_7   vss    2f
Cwfine3_0  fine3_0   vss    2f
Cwfine3_1  fine3_1   vss    2f
Cwfine3_2  fine3_2   vss    2f
Cwfine3_3  fine3_3   vss    2f
Cwfine4_0  fine4_0   vss    2f
Cwfine4_1  fine4_1   vss    2f
Cwfoot     foot      vss    2f
Cwtap      tap       vss    2f
Cwtop      top       vss    2f
Cwtop1_0   top1_0    vss    2f
Cwtop1_1   top1_1    vss    2f
Cwtop1_2   top1_2    vss    2f
Cwtop1_3   top1_3    vss    2f
Cwtop1_4   top1_4    vss    2f
Cwtop1_5   top1_5    vss    2f
Cwtop1_6   top1_6    vss    2f
Cwtop1_7   top1_7    vss    2f
Cwtop1_8   top1_8    vss    2f
Cwtop1_9   top1_9    vss    2f
Cwtop1_10  top1_10   vss    2f
Cwtop1_11  top1_11   vss    2f
Cwtop1_12  top1_12   vss    2f
Cwtop1_13  top1_13   vss    2f
Cwtop1_14  top1_14   vss    2f
Cwtop1_15  top1_15   vss    2f
Cwtop2_0   top2_0    vss    2f
Cwtop2_1   top2_1    vss    2f
Cwtop2_2   top2_2    vss    2f
Cwtop2_3   top2_3    vss    2f
Cwtop2_4   top2_4    vss    2f
Cwtop2_5   top2_5    vss    2f
Cwtop2_6   top2_6    vss    2f
Cwtop2_7   top2_7    vss    2f
Cwtop3_0   top3_0    vss    2f
Cwtop3_1   top3_1    vss    2f
Cwtop3_2   top3_2    vss    2f
Cwtop3_3   top3_3    vss    2f
Cwtop4_0   top4_0    vss    2f
Cwtop4_1   top4_1    vss    2f
.ends rdac
