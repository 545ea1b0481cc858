*------------------------------------------------------------------------------
* rdac.sp  Ten-bit R-2R DAC on vref with a vtune amplifier
*------------------------------------------------------------------------------
* The ladder hangs from vref and the output amplifier's gain is a ratio of the
* same rppd, so vtune does not follow vdd. en is not used: the cell stays on in
* standby, so vtune is never lost.

.subckt rdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 vtune vref en vdd vss

*------------------------------------------------------------------------------
* Code complements
*------------------------------------------------------------------------------
XNinv0     dac0b     dac0   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ two leg switches
XPinv0     dac0b     dac0   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv1     dac1b     dac1   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv1     dac1b     dac1   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv2     dac2b     dac2   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv2     dac2b     dac2   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv3     dac3b     dac3   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv3     dac3b     dac3   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv4     dac4b     dac4   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv4     dac4b     dac4   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv5     dac5b     dac5   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv5     dac5b     dac5   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv6     dac6b     dac6   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv6     dac6b     dac6   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv7     dac7b     dac7   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv7     dac7b     dac7   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv8     dac8b     dac8   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  
XPinv8     dac8b     dac8   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNinv9     dac9b     dac9   vss       vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPinv9     dac9b     dac9   vdd       vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* Ladder
*------------------------------------------------------------------------------
* Voltage-mode R-2R between vlad and vss, output at lad9 (100 kOhm). A leg goes
* to vlad when its code bit is low, so code 0 gives the top of vtune. The arms
* carry half a leg switch (168 Ohm) more, so each leg with its switch stays
* twice an arm. The vss switch is half as wide as the vlad switch because it
* has no body effect, so a leg's resistance hardly depends on its state.
* Every resistor has a capacitor across it in the same ratio, so the division
* stays the same at every frequency. A leg's capacitor is 28 fF short of half
* an arm's because each node already has that much to vss from its rppd, and
* a node's capacitance to vss acts as part of its leg. Without them the
* ladder's internal delays left a glitch of several V ns at the major carry.
XRterm     lad0      vss    vss            rppd         w=0.5u l=389.75u  $ 200.3 kOhm
XCterm     lad0      vss                   cap_cmim     w=9.52u l=9.52u
XRser0     lad0      lad1   vss            rppd         w=0.5u l=194.81u  $ 100.2 kOhm
XCser0     lad0      lad1                  cap_cmim     w=14.13u l=14.13u  $ 0.30 pF
XRser1     lad1      lad2   vss            rppd         w=0.5u l=194.81u
XCser1     lad1      lad2                  cap_cmim     w=14.13u l=14.13u
XRser2     lad2      lad3   vss            rppd         w=0.5u l=194.81u
XCser2     lad2      lad3                  cap_cmim     w=14.13u l=14.13u
XRser3     lad3      lad4   vss            rppd         w=0.5u l=194.81u
XCser3     lad3      lad4                  cap_cmim     w=14.13u l=14.13u
XRser4     lad4      lad5   vss            rppd         w=0.5u l=194.81u
XCser4     lad4      lad5                  cap_cmim     w=14.13u l=14.13u
XRser5     lad5      lad6   vss            rppd         w=0.5u l=194.81u
XCser5     lad5      lad6                  cap_cmim     w=14.13u l=14.13u
XRser6     lad6      lad7   vss            rppd         w=0.5u l=194.81u
XCser6     lad6      lad7                  cap_cmim     w=14.13u l=14.13u
XRser7     lad7      lad8   vss            rppd         w=0.5u l=194.81u
XCser7     lad7      lad8                  cap_cmim     w=14.13u l=14.13u
XRser8     lad8      lad9   vss            rppd         w=0.5u l=194.81u
XCser8     lad8      lad9                  cap_cmim     w=14.13u l=14.13u
XRleg0     lad0      leg0   vss            rppd         w=0.5u l=389.09u  $ 200 kOhm
XCleg0     lad0      leg0                  cap_cmim     w=9.52u l=9.52u  $ 0.14 pF, less the node's own 28 fF
XRleg1     lad1      leg1   vss            rppd         w=0.5u l=389.09u
XCleg1     lad1      leg1                  cap_cmim     w=8.98u l=8.98u
XRleg2     lad2      leg2   vss            rppd         w=0.5u l=389.09u
XCleg2     lad2      leg2                  cap_cmim     w=8.98u l=8.98u
XRleg3     lad3      leg3   vss            rppd         w=0.5u l=389.09u
XCleg3     lad3      leg3                  cap_cmim     w=8.98u l=8.98u
XRleg4     lad4      leg4   vss            rppd         w=0.5u l=389.09u
XCleg4     lad4      leg4                  cap_cmim     w=8.98u l=8.98u
XRleg5     lad5      leg5   vss            rppd         w=0.5u l=389.09u
XCleg5     lad5      leg5                  cap_cmim     w=8.98u l=8.98u
XRleg6     lad6      leg6   vss            rppd         w=0.5u l=389.09u
XCleg6     lad6      leg6                  cap_cmim     w=8.98u l=8.98u
XRleg7     lad7      leg7   vss            rppd         w=0.5u l=389.09u
XCleg7     lad7      leg7                  cap_cmim     w=8.98u l=8.98u
XRleg8     lad8      leg8   vss            rppd         w=0.5u l=389.09u
XCleg8     lad8      leg8                  cap_cmim     w=8.98u l=8.98u
XRleg9     lad9      leg9   vss            rppd         w=0.5u l=389.09u
XCleg9     lad9      leg9                  cap_cmim     w=8.79u l=8.79u
XNhi0      leg0      dac0b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 320 Ohm at tt, 490 Ohm at slow
XNlo0      leg0      dac0   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 350 Ohm at tt, 470 Ohm at slow
XNhi1      leg1      dac1b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo1      leg1      dac1   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi2      leg2      dac2b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo2      leg2      dac2   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi3      leg3      dac3b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo3      leg3      dac3   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi4      leg4      dac4b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo4      leg4      dac4   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi5      leg5      dac5b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo5      leg5      dac5   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi6      leg6      dac6b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo6      leg6      dac6   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi7      leg7      dac7b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo7      leg7      dac7   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi8      leg8      dac8b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo8      leg8      dac8   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNhi9      leg9      dac9b  vlad      vss  sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNlo9      leg9      dac9   vss       vss  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRoffset   vlad      lad9   vss            rppd         w=0.5u l=216.44u  $ 111.3 kOhm lifts code 1023 to 0.45 V
XCoffset   vlad      lad9                  cap_cmim     w=13.41u l=13.41u   $ 0.27 pF, same time constant as the arms

*------------------------------------------------------------------------------
* Ladder rail
*------------------------------------------------------------------------------
* vlad copies vref for the ladder alone. Each code step pulls up to 0.15 pC
* through the ladder's capacitors, which would move the tank's centre tap if it
* came from vref, so vref drives only a gate here. XCreserve holds vlad while
* the flipped follower recharges it.
XPrtail    rtail     pbias  vdd       vdd  sg13_lv_pmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ one unit
XPr1       rdiode    vref   rtail     vdd  sg13_lv_pmos w=16u  l=8u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  $ long, so the offset hardly moves with vdd
XPr2       rgate     vlad   rtail     vdd  sg13_lv_pmos w=16u  l=8u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XNr3c      rdiode    rdiode rmid      vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ cascoded mirror, balanced against rgate
XNr3       rmid      rmid   vss       vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr4c      rgate     rdiode rfoot     vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNr4       rfoot     rmid   vss       vss  sg13_lv_nmos w=2u   l=2u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCrgate    rgate     vss                   cap_cmim     w=20u  l=20u      $ 0.6 pF dominant pole; 0.3 pF rang at fast
XNrfol     rfx       rgate  vlad      vss  sg13_lv_nmos w=16u  l=0.5u  ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XPrsrc     rfx       pbias  vdd       vdd  sg13_lv_pmos w=96u  l=2u    ng=12 as=20.6p ad=18.2p ps=117u pd=101u  $ twelve units, above the ladder's 4.5 uA at -40 C
XNrsink    vlad      rfx    vss       vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, so rfx keeps XNrfol saturated at 105 C
XCreserve  vlad      vss                   cap_cmim     w=115u l=115u     $ 20 pF, 7 mV for the 0.15 pC of a major carry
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
* Non-inverting, gain 3.177 set by the rppd divider XRfb1 and XRfb2. The
* feedback is taken after the output filter, so the varactor's rectified
* current leaves no DC error.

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

* input stage, PMOS pair for inputs of 0.14 to 0.30 V
XPin1      adiode    fb     atail     vdd  sg13_lv_pmos w=16u  l=4u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  $ weak inversion
XPin2      afirst    lad9   atail     vdd  sg13_lv_pmos w=16u  l=4u    ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XNmir1     adiode    adiode vss       vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNmir2     afirst    adiode vss       vss  sg13_lv_nmos w=1u   l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
XNout      aout      afirst vss       vss  sg13_lv_nmos w=8u   l=2u    ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ XNmir1's current density at four times its current
XPout      aout      pbias  vdd       vdd  sg13_lv_pmos w=32u  l=2u    ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u  $ four times XPtail, saturated at 0.18 V
XCmiller   aout      afirst                cap_cmim     w=20u  l=20u      $ 0.6 pF

* filter and feedback
XRfilter   aout      vtune  vss            rppd         w=1u   l=38.56u   $ 10 kOhm
XCfilter   vtune     vss                   cap_cmim     w=46u  l=46u      $ 3.2 pF, 5 MHz with XRfilter
XRfb1      vtune     fb     vss            rppd         w=1u   l=1684.53u $ 435.4 kOhm
XRfb2      fb        vss    vss            rppd         w=1u   l=773.71u  $ 200 kOhm

*------------------------------------------------------------------------------
* Wire estimates
*------------------------------------------------------------------------------
Cwdac0b    dac0b     vss    2f
Cwdac1b    dac1b     vss    2f
Cwdac2b    dac2b     vss    2f
Cwdac3b    dac3b     vss    2f
Cwdac4b    dac4b     vss    2f
Cwdac5b    dac5b     vss    2f
Cwdac6b    dac6b     vss    2f
Cwdac7b    dac7b     vss    2f
Cwdac8b    dac8b     vss    4f
Cwdac9b    dac9b     vss    3f
Cwlad0     lad0      vss    3f
Cwlad1     lad1      vss    3f
Cwlad2     lad2      vss    3f
Cwlad3     lad3      vss    3f
Cwlad4     lad4      vss    3f
Cwlad5     lad5      vss    3f
Cwlad6     lad6      vss    3f
Cwlad7     lad7      vss    3f
Cwlad8     lad8      vss    3f
Cwleg0     leg0      vss    2f
Cwleg1     leg1      vss    2f
Cwleg2     leg2      vss    2f
Cwleg3     leg3      vss    2f
Cwleg4     leg4      vss    2f
Cwleg5     leg5      vss    2f
Cwleg6     leg6      vss    2f
Cwleg7     leg7      vss    2f
Cwleg8     leg8      vss    2f
Cwleg9     leg9      vss    2f
Cwlad9     lad9      vss    4f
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
Cwvtune    vtune     vss    5f
.ends rdac
