*------------------------------------------------------------------------------
* rdac.sp  Ten-bit resistor-string DAC on vref with a vtune amplifier
*------------------------------------------------------------------------------
* vtune is 3.18 times a tap of a four-level string that hangs from vlad, a
* local copy of vref, so it does not follow vdd. en is not used: the cell
* stays on in standby, so vtune is never lost.

.subckt rdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vtune vref en vdd vss

*------------------------------------------------------------------------------
* Code complements
*------------------------------------------------------------------------------
XNinv0     dac0b    dac0   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ drives up to 16 switch gates
XPinv0     dac0b    dac0   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv1     dac1b    dac1   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv1     dac1b    dac1   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv2     dac2b    dac2   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv2     dac2b    dac2   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv3     dac3b    dac3   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv3     dac3b    dac3   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv4     dac4b    dac4   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv4     dac4b    dac4   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv5     dac5b    dac5   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv5     dac5b    dac5   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv6     dac6b    dac6   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv6     dac6b    dac6   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv7     dac7b    dac7   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv7     dac7b    dac7   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv8     dac8b    dac8   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv8     dac8b    dac8   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv9     dac9b    dac9   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv9     dac9b    dac9   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* Level 1: coarse string and its two trees
*------------------------------------------------------------------------------
* Eight segments from vlad to c0, then XRbottom to vss. dac[9:7] picks
* segment s = 7 - dac[9:7], so code 0 sits at the top. The lower tree joins
* node s to m0 and the upper tree node s + 1 to m8, across which level 2 hangs.
XRc0       c1        c0     vss            rppd         w=0.5u l=5.57u
XRc1       c2        c1     vss            rppd         w=0.5u l=5.57u
XRc2       c3        c2     vss            rppd         w=0.5u l=5.57u
XRc3       c4        c3     vss            rppd         w=0.5u l=5.57u
XRc4       c5        c4     vss            rppd         w=0.5u l=5.57u
XRc5       c6        c5     vss            rppd         w=0.5u l=5.57u
XRc6       c7        c6     vss            rppd         w=0.5u l=5.57u
XRc7       vlad      c7     vss            rppd         w=0.5u l=5.57u                $ 3 kOhm, 6.6 uA through the string
XRbottom   c0        vss    vss            rppd         w=0.5u l=41.82u               $ 21.6 kOhm puts code 1023 at 0.448 V
* Three switches in series carry level 2's current, and their resistance
* against level 2's unit sets the coarse steps' DNL. The switches above
* 0.2 V are wider because their gate drive falls as the string rises.
XNl1_0     c0        dac7   l1a0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 200 Ohm at 0.14 V, tt
XNl1_1     c1        dac7b  l1a0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNl1_2     c2        dac7   l1a1      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNl1_3     c3        dac7b  l1a1      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  $ equal on-resistance at 0.22 V
XNl1_4     c4        dac7   l1a2      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNl1_5     c5        dac7b  l1a2      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNl1_6     c6        dac7   l1a3      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u  $ and at 0.28 V
XNl1_7     c7        dac7b  l1a3      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNl1_8     l1a0      dac8   l1b0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNl1_9     l1a1      dac8b  l1b0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNl1_10    l1a2      dac8   l1b1      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNl1_11    l1a3      dac8b  l1b1      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNl1_12    l1b0      dac9   m0        vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNl1_13    l1b1      dac9b  m0        vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNu1_0     c1        dac7   u1a0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as the lower tree
XNu1_1     c2        dac7b  u1a0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNu1_2     c3        dac7   u1a1      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNu1_3     c4        dac7b  u1a1      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNu1_4     c5        dac7   u1a2      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNu1_5     c6        dac7b  u1a2      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNu1_6     c7        dac7   u1a3      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNu1_7     vlad      dac7b  u1a3      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNu1_8     u1a0      dac8   u1b0      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNu1_9     u1a1      dac8b  u1b0      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNu1_10    u1a2      dac8   u1b1      vss  sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XNu1_11    u1a3      dac8b  u1b1      vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
XNu1_12    u1b0      dac9   m8        vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNu1_13    u1b1      dac9b  m8        vss  sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u

*------------------------------------------------------------------------------
* Level 2
*------------------------------------------------------------------------------
* The unit is about 16 times a coarse segment with its two switch paths, so
* that the step across a coarse boundary equals the others (the loaded
* string's own compensation). dac[6:4] picks the segment as in level 1.
XRm0       m1        m0     vss            rppd         w=0.5u l=161.26u              $ 83 kOhm
XRm1       m2        m1     vss            rppd         w=0.5u l=161.26u
XRm2       m3        m2     vss            rppd         w=0.5u l=161.26u
XRm3       m4        m3     vss            rppd         w=0.5u l=161.26u
XRm4       m5        m4     vss            rppd         w=0.5u l=161.26u
XRm5       m6        m5     vss            rppd         w=0.5u l=161.26u
XRm6       m7        m6     vss            rppd         w=0.5u l=161.26u
XRm7       m8        m7     vss            rppd         w=0.5u l=161.26u
XNl2_0     m0        dac4   l2a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 2.4 kOhm, small beside the 435 kOhm below
XNl2_1     m1        dac4b  l2a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_2     m2        dac4   l2a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_3     m3        dac4b  l2a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_4     m4        dac4   l2a2      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_5     m5        dac4b  l2a2      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_6     m6        dac4   l2a3      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_7     m7        dac4b  l2a3      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_8     l2a0      dac5   l2b0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_9     l2a1      dac5b  l2b0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_10    l2a2      dac5   l2b1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_11    l2a3      dac5b  l2b1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_12    l2b0      dac6   q0        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl2_13    l2b1      dac6b  q0        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_0     m1        dac4   u2a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_1     m2        dac4b  u2a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_2     m3        dac4   u2a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_3     m4        dac4b  u2a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_4     m5        dac4   u2a2      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_5     m6        dac4b  u2a2      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_6     m7        dac4   u2a3      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_7     m8        dac4b  u2a3      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_8     u2a0      dac5   u2b0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_9     u2a1      dac5b  u2b0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_10    u2a2      dac5   u2b1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_11    u2a3      dac5b  u2b1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_12    u2b0      dac6   q4        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu2_13    u2b1      dac6b  q4        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*------------------------------------------------------------------------------
* Level 3
*------------------------------------------------------------------------------
XRq0       q1        q0     vss            rppd         w=0.5u l=846.30u              $ 435 kOhm, four times level 2's unit with its paths
XRq1       q2        q1     vss            rppd         w=0.5u l=846.30u
XRq2       q3        q2     vss            rppd         w=0.5u l=846.30u
XRq3       q4        q3     vss            rppd         w=0.5u l=846.30u
XNl3_0     q0        dac2   l3a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl3_1     q1        dac2b  l3a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl3_2     q2        dac2   l3a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl3_3     q3        dac2b  l3a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl3_4     l3a0      dac3   t0        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNl3_5     l3a1      dac3b  t0        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3_0     q1        dac2   u3a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3_1     q2        dac2b  u3a0      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3_2     q3        dac2   u3a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3_3     q4        dac2b  u3a1      vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3_4     u3a0      dac3   t3        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNu3_5     u3a1      dac3b  t3        vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*------------------------------------------------------------------------------
* Level 4 and the output tree
*------------------------------------------------------------------------------
* The taps are the string's own nodes, t0 to t3. The output tree carries
* only the amplifier's gate current, so its switches are minimum size.
XRt0       t1        t0     vss            rppd         w=0.5u l=885.23u              $ 455 kOhm, level 3's segment with its paths
XRt1       t2        t1     vss            rppd         w=0.5u l=885.23u
XRt2       t3        t2     vss            rppd         w=0.5u l=885.23u
XNo_0      t0        dac0   oa0       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ least charge on the tap
XNo_1      t1        dac0b  oa0       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo_2      t2        dac0   oa1       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo_3      t3        dac0b  oa1       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo_4      oa0       dac1   tap       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNo_5      oa1       dac1b  tap       vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

*------------------------------------------------------------------------------
* String rail
*------------------------------------------------------------------------------
* vlad copies vref for the string alone. A code step recharges the trees' nets
* and switch channels from the string, which would move the tank's centre tap
* if it came from vref, so vref drives only a gate here. XCreserve holds vlad
* while the flipped follower recharges it.
XPrtail    rtail     pbias  vdd       vdd  sg13_lv_pmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ one unit
XPr1       rdiode    vref   rtail     vdd  sg13_lv_pmos w=16u  l=8u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  $ long, so the offset hardly moves with vdd
XPr2       rgate     vlad   rtail     vdd  sg13_lv_pmos w=16u  l=8u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XNr3c      rdiode    rdiode rmid      vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascoded mirror, balanced against rgate
XNr3       rmid      rmid   vss       vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr4c      rgate     rdiode rfoot     vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr4       rfoot     rmid   vss       vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCrgate    rgate     vss                   cap_cmim     w=20u  l=20u      $ 0.6 pF dominant pole; 0.3 pF rang at fast
XNrfol     rfx       rgate  vlad      vss  sg13_lv_nmos w=64u  l=0.5u  ng=8 as=14.3p ad=12.2p ps=84.4u pd=67.4u  $ wide, so rgate sits low and the pair's offset hardly moves with vdd
XPrsrc     rfx       pbias  vdd       vdd  sg13_lv_pmos w=160u l=2u    ng=20 as=34.3p ad=30.3p ps=195u pd=168u  $ twenty units, above the string's 7 uA at every corner
XNrsink    vlad      rfx    vss       vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, so rfx keeps XNrfol saturated at 105 C
XCreserve  vlad      vss                   cap_cmim     w=115u l=115u     $ 20 pF
* A step's charge is drawn within a nanosecond, much faster than XPrsrc can
* supply it. rfx falls when vlad sags, and XCboost carries that onto rboost, so
* XPboost sources tens of microamps only while the step lasts.
XPboost    vlad      rboost vdd       vdd  sg13_lv_pmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ one unit at rest
XCboost    rfx       rboost                cap_cmim     w=24u  l=24u      $ 0.86 pF
XRboost    pbias     rboost vss            rhigh        w=0.5u l=400u     $ 1.2 MOhm, restores rboost in about 1 us
XCpbias    vdd       pbias                 cap_cmim     w=20u  l=20u      $ keeps the boost's kick off the bias

*------------------------------------------------------------------------------
* Output amplifier
*------------------------------------------------------------------------------
* Non-inverting, gain 3.177 set by the rppd divider XRfb1 and XRfb2, with
* the feedback taken at vfilt. The hold filter after it sets vtune's noise.

* bias, a beta multiplier of about 0.8 uA, so no current in the cell follows vdd
XPbias     pbias     pbias  vdd       vdd  sg13_lv_pmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ weak inversion, so every copy saturates at 0.1 V
XPbm       nbias     pbias  vdd       vdd  sg13_lv_pmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
XNbm1      nbias     nbias  vss       vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbm4      pbias     nbias  nsrc      vss  sg13_lv_nmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ K = 4, n VT ln 4 across XRbm
XRbm       nsrc      vss    vss            rppd         w=0.5u l=227.6u   $ 117 kOhm
XPsu       nsu       vss    vdd       vdd  sg13_lv_pmos w=0.15u l=20u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ tens of nA
XNsu       nsu       nbias  vss       vss  sg13_lv_nmos w=1u   l=0.5u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNkick     pbias     nsu    vss       vss  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pulls pbias down until nbias rises
XPtail     atail     pbias  vdd       vdd  sg13_lv_pmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* input stage, PMOS pair for taps of 0.14 to 0.30 V
XPin1      adiode    fb     atail     vdd  sg13_lv_pmos w=16u  l=4u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  $ weak inversion
XPin2      afirst    tap    atail     vdd  sg13_lv_pmos w=16u  l=4u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XNmir1     adiode    adiode vss       vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNmir2     afirst    adiode vss       vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
XNout      aout      afirst vss       vss  sg13_lv_nmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ XNmir1's current density at four times its current
XPout      aout      pbias  vdd       vdd  sg13_lv_pmos w=32u  l=2u    ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  $ four times XPtail, saturated at 0.18 V
XCmiller   aout      afirst                cap_cmim     w=20u  l=20u      $ 0.6 pF

* filter and feedback
XRfilter   aout      vfilt  vss            rppd         w=1u   l=38.56u   $ 10 kOhm
XCfilter   vfilt     vss                   cap_cmim     w=46u  l=46u      $ 3.2 pF, 5 MHz with XRfilter
XRfb1      vfilt     fb     vss            rppd         w=1u   l=1684.53u $ 435.4 kOhm
XRfb2      fb        vss    vss            rppd         w=1u   l=773.71u  $ 200 kOhm

* hold filter
* The amplifier and vref carry 300 to 800 nV/rtHz up to a few MHz, which the
* tuning slope turns into most of the jitter. XRhold and XChold low-pass vtune
* at about 10 kHz, far below the injection corner. XChold goes to vref, not
* vss, because the varactor's channel sits at vref through the centre tap, so
* vtune follows vref's noise above the pole. The varactor's gate current
* leaves 0.1 mV across XRhold at mid-range and 1.0 mV at code 0 (ff, 105 C).
* XRhold is rppd because with rhigh the first operating point at fast settled
* in a false state, vtune 0.60 V at code 0.
XRhold     vfilt     vtune  vss            rppd         w=0.5u l=778u     $ 400 kOhm
XChold     vtune     vref                  cap_cmim     w=165u l=165u     $ 40 pF, 16 us with XRhold

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
Cwdac0b     dac0b     vss    2f
Cwdac1b     dac1b     vss    2f
Cwdac2b     dac2b     vss    2f
Cwdac3b     dac3b     vss    2f
Cwdac4b     dac4b     vss    2f
Cwdac5b     dac5b     vss    2f
Cwdac6b     dac6b     vss    2f
Cwdac7b     dac7b     vss    2f
Cwdac8b     dac8b     vss    2f
Cwdac9b     dac9b     vss    2f
Cwc0        c0        vss    3f
Cwc1        c1        vss    3f
Cwc2        c2        vss    3f
Cwc3        c3        vss    3f
Cwc4        c4        vss    3f
Cwc5        c5        vss    3f
Cwc6        c6        vss    3f
Cwc7        c7        vss    3f
Cwl1a0      l1a0      vss    2f
Cwl1a1      l1a1      vss    2f
Cwl1a2      l1a2      vss    2f
Cwl1a3      l1a3      vss    2f
Cwl1b0      l1b0      vss    2f
Cwl1b1      l1b1      vss    2f
Cwu1a0      u1a0      vss    2f
Cwu1a1      u1a1      vss    2f
Cwu1a2      u1a2      vss    2f
Cwu1a3      u1a3      vss    2f
Cwu1b0      u1b0      vss    2f
Cwu1b1      u1b1      vss    2f
Cwm0        m0        vss    3f
Cwm1        m1        vss    3f
Cwm2        m2        vss    3f
Cwm3        m3        vss    3f
Cwm4        m4        vss    3f
Cwm5        m5        vss    3f
Cwm6        m6        vss    3f
Cwm7        m7        vss    3f
Cwm8        m8        vss    3f
Cwl2a0      l2a0      vss    2f
Cwl2a1      l2a1      vss    2f
Cwl2a2      l2a2      vss    2f
Cwl2a3      l2a3      vss    2f
Cwl2b0      l2b0      vss    2f
Cwl2b1      l2b1      vss    2f
Cwu2a0      u2a0      vss    2f
Cwu2a1      u2a1      vss    2f
Cwu2a2      u2a2      vss    2f
Cwu2a3      u2a3      vss    2f
Cwu2b0      u2b0      vss    2f
Cwu2b1      u2b1      vss    2f
Cwq0        q0        vss    3f
Cwq1        q1        vss    3f
Cwq2        q2        vss    3f
Cwq3        q3        vss    3f
Cwq4        q4        vss    3f
Cwl3a0      l3a0      vss    2f
Cwl3a1      l3a1      vss    2f
Cwu3a0      u3a0      vss    2f
Cwu3a1      u3a1      vss    2f
Cwt0        t0        vss    3f
Cwt1        t1        vss    3f
Cwt2        t2        vss    3f
Cwt3        t3        vss    3f
Cwoa0       oa0       vss    2f
Cwoa1       oa1       vss    2f
Cwtap       tap       vss    2f
Cwfb       fb        vss    2f
Cwvlad     vlad      vss    10f
Cwrtail    rtail     vss    2f
Cwrdiode   rdiode    vss    2f
Cwrmid     rmid      vss    1f
Cwrfoot    rfoot     vss    1f
Cwrgate    rgate     vss    3f
Cwrfx      rfx       vss    3f
Cwrboost   rboost    vss    2f
Cwpbias    pbias     vss    2f
Cwnbias    nbias     vss    2f
Cwnsrc     nsrc      vss    1f
Cwnsu      nsu       vss    1f
Cwatail    atail     vss    2f
Cwadiode   adiode    vss    2f
Cwafirst   afirst    vss    2f
Cwaout     aout      vss    3f
Cwvfilt    vfilt     vss    3f
Cwvtune    vtune     vss    5f
.ends rdac
