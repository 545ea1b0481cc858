*------------------------------------------------------------------------------
* bbpd.sp  Sense-amplifier bang-bang phase detector
*------------------------------------------------------------------------------
.subckt bbpd refd div early vdd vss

* input pair split
* The pass gate matches the inverter delay, so divp and divn cross at mid-rail
* close to the 50 % point of div.
XN1   divn    div     vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ FO1 into the sense pair
XP1   divn    div     vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2   divp    vdd     div     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2   divp    vss     div     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense amplifier
XN3   tail    refd    vss     vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ tail, sized for a fast regeneration
XN4   side_p  divp    tail    vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ input pair, wide for low offset and noise
XN5   side_n  divn    tail    vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN6   outn    outp    side_p  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7   outp    outn    side_n  vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6   outn    outp    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7   outp    outn    vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP8   outn    refd    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ precharge
XP9   outp    refd    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP10  side_p  refd    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP11  side_n  refd    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set-reset latch
XN12  hold    outn    nand1   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN13  nand1   holdb   vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP12  hold    outn    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP13  hold    holdb   vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN14  holdb   outp    nand2   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN15  nand2   hold    vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP14  holdb   outp    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP15  holdb   hold    vdd     vdd  sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN16  early   holdb   vss     vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP16  early   holdb   vdd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads (estimates)
Cw1   divn    vss     1f
Cw2   divp    vss     1f
Cw3   tail    vss     1f
Cw4   side_p  vss     1f
Cw5   side_n  vss     1f
Cw6   outn    vss     1f
Cw7   outp    vss     1f
Cw8   hold    vss     1f
Cw9   holdb   vss     1f
Cw10  nand1   vss     0.5f
Cw11  nand2   vss     0.5f
Cw12  early   vss     2f

.ends bbpd
