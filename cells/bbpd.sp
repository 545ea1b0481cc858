*------------------------------------------------------------------------------
* bbpd.sp  Sense-amplifier bang-bang phase detector
*------------------------------------------------------------------------------
.subckt bbpd refd div early vdd vss

* input split
* The pass gate matches the inverter delay, so divp and divn cross at mid-rail
* close to the 50 % point of div.
xninv     divn    div     vss     vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ FO1 into the sense pair
xpinv     divn    div     vdd     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnpass    divp    vdd     div     vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xppass    divp    vss     div     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* sense amplifier
xntail    tail    refd    vss     vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ tail, sized for a fast regeneration
xninp     side_p  divp    tail    vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ input pair, wide for low offset and noise
xninn     side_n  divn    tail    vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnlatp    outn    outp    side_p  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnlatn    outp    outn    side_n  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplatp    outn    outp    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xplatn    outp    outn    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpreoutn  outn    refd    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ precharge
xpreoutp  outp    refd    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpresidp  side_p  refd    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpresidn  side_n  refd    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* div swings full rail within the evaluation, so the input on the losing side
* turns off. The short keeps a path from both sides to the tail, so the latch
* still regenerates to the rails. Without it a late decision stalled with outp
* near 0.55 V and outn near 1.0 V.
xnshort   side_p  vdd     side_n  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ an eighth of the input pair, so the pair still integrates the difference

* output buffers
* Equal inverters isolate the latch, whose input capacitance follows its held
* state. Driven straight from outp and outn, the latch moved the flip by 1 to
* 3 ps after an early decision.
xnbufp    setl    outp    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ small, to keep outp and outn light
xpbufp    setl    outp    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnbufn    sete    outn    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpbufn    sete    outn    vdd     vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set-reset latch
xnhold_a  hold    setl    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ NOR latch, PMOS stacks four times wider
xnhold_b  hold    holdb   vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphold_a  norh    setl    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xphold_b  hold    holdb   norh    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnholdb_a holdb   sete    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnholdb_b holdb   hold    vss     vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpholdb_a norhb   sete    vdd     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpholdb_b holdb   hold    norhb   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnout     early   holdb   vss     vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpout     early   holdb   vdd     vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads (estimates)
cw_divn   divn    vss     1f
cw_divp   divp    vss     1f
cw_tail   tail    vss     1f
cw_side_p side_p  vss     1f
cw_side_n side_n  vss     1f
cw_outn   outn    vss     1f
cw_outp   outp    vss     1f
cw_hold   hold    vss     1f
cw_holdb  holdb   vss     1f
cw_setl   setl    vss     0.5f
cw_sete   sete    vss     0.5f
cw_norh   norh    vss     0.5f
cw_norhb  norhb   vss     0.5f
cw_early  early   vss     2f

.ends bbpd
