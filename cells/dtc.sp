*------------------------------------------------------------------------------
* dtc.sp  Coarse-fine trim delay on the detector reference
*------------------------------------------------------------------------------
.subckt dtc ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 refd vdd vss

* reference buffer
XN1   refb    ref     vss     vss  sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u        $ FO3, tables/fo4.csv
XP1   refb    ref     vdd     vdd  sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
XN2   refa    refb    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2   refa    refb    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fine stage
XN3   fdrive  refb    vss     vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP3   fdrive  refb    vdd     vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XR1   fdrive  fine    vss          rhigh w=0.5u l=0.74u                                                 $ rhigh sets the fine step, its tempco holds it near 0.9 ps
* Fingers narrow toward the upper bits. Each device steps a little more than its
* finger count at the carries (measured, corner dependent), and this evens the steps at tt.
XF1   code0   fine    code0   vdd  sg13_lv_pmos w=0.3u l=0.2u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ fine load, on while code0 is high
XF2   code1   fine    code1   vdd  sg13_lv_pmos w=0.275u l=0.2u m=2 as=0.0935p ad=0.0935p ps=1.23u pd=1.23u
XF3   code2   fine    code2   vdd  sg13_lv_pmos w=0.262u l=0.2u m=4 as=0.0891p ad=0.0891p ps=1.2u pd=1.2u
XF4   code3   fine    code3   vdd  sg13_lv_pmos w=0.255u l=0.2u m=8 as=0.0867p ad=0.0867p ps=1.19u pd=1.19u
XF5   code4   fine    code4   vdd  sg13_lv_pmos w=0.252u l=0.2u m=16 as=0.0857p ad=0.0857p ps=1.18u pd=1.18u
XF6   code5   fine    code5   vdd  sg13_lv_pmos w=0.251u l=0.2u m=32 as=0.0853p ad=0.0853p ps=1.18u pd=1.18u
XF7   code6   fine    code6   vdd  sg13_lv_pmos w=0.25u l=0.2u m=64 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XF8   code7   fine    code7   vdd  sg13_lv_pmos w=0.249u l=0.2u m=128 as=0.0847p ad=0.0847p ps=1.18u pd=1.18u
XN4   tap0    fine    vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ regenerates the slow fine ramp
XP4   tap0    fine    vdd     vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* coarse line
XN5   cell0a  tap0    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5   cell0a  tap0    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR2   cell0a  cell0b  vss          rhigh w=0.5u l=1u                                                    $ rhigh dominated so that the step tracks the fine range
XL1   vdd     cell0b  vdd     vdd  sg13_lv_pmos w=0.78u l=0.5u ng=2 as=0.265p ad=0.265p ps=2.92u pd=2.92u  $ inversion cap, source and drain at vdd
XN6   tap1    cell0b  vss     vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP6   tap1    cell0b  vdd     vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XN7   cell1a  tap1    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP7   cell1a  tap1    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR3   cell1a  cell1b  vss          rhigh w=0.5u l=1u
XL2   vdd     cell1b  vdd     vdd  sg13_lv_pmos w=0.78u l=0.5u ng=2 as=0.265p ad=0.265p ps=2.92u pd=2.92u
XN8   tap2    cell1b  vss     vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP8   tap2    cell1b  vdd     vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XN9   cell2a  tap2    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP9   cell2a  tap2    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR4   cell2a  cell2b  vss          rhigh w=0.5u l=1u
XL3   vdd     cell2b  vdd     vdd  sg13_lv_pmos w=0.78u l=0.5u ng=2 as=0.265p ad=0.265p ps=2.92u pd=2.92u
XN10  tap3    cell2b  vss     vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP10  tap3    cell2b  vdd     vdd  sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* select latches
* Every code bit is held while ref is high, so a code change cannot move
* an edge already in the line.
XN11  hold0   refb    dtc0    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP11  hold0   refa    dtc0    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN12  codeb0  hold0   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP12  codeb0  hold0   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN13  hold0   codeb0  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ long keeper, so a kit inverter can write the latch
XP13  hold0   codeb0  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN14  code0   codeb0  vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP14  code0   codeb0  vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN15  hold1   refb    dtc1    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP15  hold1   refa    dtc1    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN16  codeb1  hold1   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP16  codeb1  hold1   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN17  hold1   codeb1  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP17  hold1   codeb1  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN18  code1   codeb1  vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP18  code1   codeb1  vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN19  hold2   refb    dtc2    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP19  hold2   refa    dtc2    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN20  codeb2  hold2   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP20  codeb2  hold2   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN21  hold2   codeb2  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP21  hold2   codeb2  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN22  code2   codeb2  vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP22  code2   codeb2  vdd     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN23  hold3   refb    dtc3    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP23  hold3   refa    dtc3    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN24  codeb3  hold3   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP24  codeb3  hold3   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN25  hold3   codeb3  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP25  hold3   codeb3  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN26  code3   codeb3  vss     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP26  code3   codeb3  vdd     vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN27  hold4   refb    dtc4    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP27  hold4   refa    dtc4    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN28  codeb4  hold4   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP28  codeb4  hold4   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN29  hold4   codeb4  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP29  hold4   codeb4  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN30  code4   codeb4  vss     vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP30  code4   codeb4  vdd     vdd  sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XN31  hold5   refb    dtc5    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP31  hold5   refa    dtc5    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN32  codeb5  hold5   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP32  codeb5  hold5   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN33  hold5   codeb5  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP33  hold5   codeb5  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN34  code5   codeb5  vss     vss  sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XP34  code5   codeb5  vdd     vdd  sg13_lv_pmos w=4.8u l=0.13u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XN35  hold6   refb    dtc6    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP35  hold6   refa    dtc6    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN36  codeb6  hold6   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP36  codeb6  hold6   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN37  hold6   codeb6  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP37  hold6   codeb6  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN38  code6   codeb6  vss     vss  sg13_lv_nmos w=4.8u l=0.13u as=1.63p ad=1.63p ps=10.3u pd=10.3u
XP38  code6   codeb6  vdd     vdd  sg13_lv_pmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=19.9u pd=19.9u
XN39  hold7   refb    dtc7    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP39  hold7   refa    dtc7    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN40  codeb7  hold7   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP40  codeb7  hold7   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN41  hold7   codeb7  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP41  hold7   codeb7  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN42  code7   codeb7  vss     vss  sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=19.9u pd=19.9u
XP42  code7   codeb7  vdd     vdd  sg13_lv_pmos w=19.2u l=0.13u as=6.53p ad=6.53p ps=39.1u pd=39.1u     $ carries the channel charge of the fine loads
XN43  hold8   refb    dtc8    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP43  hold8   refa    dtc8    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN44  codeb8  hold8   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP44  codeb8  hold8   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN45  hold8   codeb8  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP45  hold8   codeb8  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN46  code8   codeb8  vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP46  code8   codeb8  vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN47  hold9   refb    dtc9    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP47  hold9   refa    dtc9    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN48  codeb9  hold9   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP48  codeb9  hold9   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN49  hold9   codeb9  vss     vss  sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XP49  hold9   codeb9  vdd     vdd  sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN50  code9   codeb9  vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP50  code9   codeb9  vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tap buffers
XN51  tapb0   tap0    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ isolates the line from the select tree
XP51  tapb0   tap0    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN52  tapb1   tap1    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP52  tapb1   tap1    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN53  tapb2   tap2    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP53  tapb2   tap2    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN54  tapb3   tap3    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP54  tapb3   tap3    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tap select
XN55  mux1_0  codeb8  tapb0   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP55  mux1_0  code8   tapb0   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN56  mux1_0  code8   tapb1   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP56  mux1_0  codeb8  tapb1   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN57  mux1_1  codeb8  tapb2   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP57  mux1_1  code8   tapb2   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN58  mux1_1  code8   tapb3   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP58  mux1_1  codeb8  tapb3   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN59  muxout  codeb9  mux1_0  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP59  muxout  code9   mux1_0  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN60  muxout  code9   mux1_1  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP60  muxout  codeb9  mux1_1  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output latch
* refd sets on the first select-tree edge while ref is high and clears with ref,
* so select-tree glitches during ref low never reach the detector.
XN61  holdb   refa    oai     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN62  oai     muxout  vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN63  oai     refd    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP61  holdb   refa    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP62  holdb   muxout  poai    vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP63  poai    refd    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN64  refd    holdb   vss     vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ clock of the detector
XP64  refd    holdb   vdd     vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads (estimates)
Cw1   refb    vss     3f
Cw2   refa    vss     1f
Cw3   fdrive  vss     1f
Cw4   fine    vss     3f
Cw5   tap0    vss     1f
Cw6   cell0a  vss     1f
Cw7   cell1a  vss     1f
Cw8   cell2a  vss     1f
Cw9   cell0b  vss     1f
Cw10  cell1b  vss     1f
Cw11  cell2b  vss     1f
Cw12  tap1    vss     1f
Cw13  tap2    vss     1f
Cw14  tap3    vss     1f
Cw15  hold0   vss     1f
Cw16  hold1   vss     1f
Cw17  hold2   vss     1f
Cw18  hold3   vss     1f
Cw19  hold4   vss     1f
Cw20  hold5   vss     1f
Cw21  hold6   vss     1f
Cw22  hold7   vss     1f
Cw23  hold8   vss     1f
Cw24  hold9   vss     1f
Cw25  code0   vss     1f
Cw26  code1   vss     1f
Cw27  code2   vss     1f
Cw28  code3   vss     1f
Cw29  code4   vss     1f
Cw30  code5   vss     1f
Cw31  code6   vss     3f
Cw32  code7   vss     4f
Cw33  code8   vss     3f
Cw34  code9   vss     2f
Cw35  codeb0  vss     1f
Cw36  codeb1  vss     1f
Cw37  codeb2  vss     1f
Cw38  codeb3  vss     1f
Cw39  codeb4  vss     1f
Cw40  codeb5  vss     1f
Cw41  codeb6  vss     1f
Cw42  codeb7  vss     1f
Cw43  codeb8  vss     3f
Cw44  codeb9  vss     2f
Cw45  mux1_0  vss     1f
Cw46  mux1_1  vss     1f
Cw47  tapb0   vss     1f
Cw48  tapb1   vss     1f
Cw49  tapb2   vss     1f
Cw50  tapb3   vss     1f
Cw51  muxout  vss     2f
Cw52  holdb   vss     1f
Cw53  oai     vss     1f
Cw54  poai    vss     1f
Cw55  refd    vss     3f

.ends dtc
