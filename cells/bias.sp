*------------------------------------------------------------------------------
* bias.sp  Beta-multiplier currents and the bandgap reference vref
*------------------------------------------------------------------------------
.subckt bias en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2
+ ibias_c2c3 ibias_c2cf ibias_c2cd vref vdd vss

*------------------------------------------------------------------------------
* Reference vref
*------------------------------------------------------------------------------
* The bandgap and its buffer stay on in standby, so the tank's DC and the rdac
* ladder never move.

* bandgap core, about 2.3 uA a branch at tt
XPbg1    bka         bgg   vdd  vdd  sg13_lv_pmos w=32u   l=8u    ng=4 as=8.48p  ad=6.08p  ps=50.1u pd=33.5u  $ weak inversion, long for a low gds
XPbg2    bkb         bgg   vdd  vdd  sg13_lv_pmos w=32u   l=8u    ng=4 as=8.48p  ad=6.08p  ps=50.1u pd=33.5u
XPbg3    bkc         bgg   vdd  vdd  sg13_lv_pmos w=32u   l=8u    ng=4 as=8.48p  ad=6.08p  ps=50.1u pd=33.5u
* The cascodes give the three copies the same drain voltage, about 0.2 V below
* vdd, whatever the emitters do with temperature, so vref does not follow vdd.
XPbk1    bga         bgk   bka  vdd  sg13_lv_pmos w=32u   l=1u    ng=4 as=8.48p  ad=6.08p  ps=50.1u pd=33.5u
XPbk2    bgb         bgk   bkb  vdd  sg13_lv_pmos w=32u   l=1u    ng=4 as=8.48p  ad=6.08p  ps=50.1u pd=33.5u
XPbk3    bgc         bgk   bkc  vdd  sg13_lv_pmos w=32u   l=1u    ng=4 as=8.48p  ad=6.08p  ps=50.1u pd=33.5u
XPbkd    bgk         bgk   vdd  vdd  sg13_lv_pmos w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ cascode bias, about 0.6 V below vdd
XRbk     bgk         vss   vss       rhigh        w=0.5u  l=169.1u                                        $ 500 kOhm, about 1 uA
XQ1      vss         vss   bga       pnpMPA       a=8p    p=12u                                           $ 8 um2 keeps VEB near 0.8 V at -40 C
XQ8      vss         vss   bge       pnpMPA       a=192p  p=288u                                          $ 24 units, VT ln 24 = 82 mV
XR1      bgb         bge   vss       rhigh        w=0.5u  l=30.33u                                        $ 82 kOhm, VT ln 24 / R1 near 1 uA
XR2a     bga         vss   vss       rhigh        w=0.5u  l=198.5u                                        $ 540 kOhm, R2 / R1 = 10 for a flat vref
XR2b     bgb         vss   vss       rhigh        w=0.5u  l=198.5u
XR3top   bgc         bgr   vss       rhigh        w=0.5u  l=69.8u                                         $ 190 kOhm
XR3      bgr         vss   vss       rhigh        w=0.5u  l=48.2u                                         $ 131 kOhm sets 0.30 V

* error amplifier
XNea1    bgd         bgb   bgt  vss  sg13_lv_nmos w=8u    l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u  $ inputs at VEB, 0.6 to 0.85 V
XNea2    bgg         bga   bgt  vss  sg13_lv_nmos w=8u    l=4u    ng=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u
XPea1    bgd         bgd   vdd  vdd  sg13_lv_pmos w=18u   l=8u    ng=2 as=6.12p  ad=3.42p  ps=37.4u pd=18.8u  $ XPbg1's current density, so both drains sit alike
XPea2    bgg         bgd   vdd  vdd  sg13_lv_pmos w=18u   l=8u    ng=2 as=6.12p  ad=3.42p  ps=37.4u pd=18.8u
XRtail   bgt         vss   vss       rhigh        w=0.5u  l=73.5u                                         $ 200 kOhm tail, no second loop to start

* start-up
XNst1    bgg         bgs   vss  vss  sg13_lv_nmos w=0.5u  l=0.5u  ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XNst2    bgs         bga   vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ releases once the emitters conduct
XPst     bgs         vss   vdd  vdd  sg13_lv_pmos w=0.15u l=10u   ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ well under 1 uA

* buffer, unity gain
XPbt     bft         bgg   vdd  vdd  sg13_lv_pmos w=8u    l=2u    ng=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u  $ about 2 uA tail
XPb1     bfd         bgr   bft  vdd  sg13_lv_pmos w=8u    l=2u    ng=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u  $ PMOS pair for a 0.3 V input
XPb2     bfg         vref  bft  vdd  sg13_lv_pmos w=8u    l=2u    ng=1 as=2.72p  ad=2.72p  ps=16.7u pd=16.7u
* cascoded mirror: its diode stack sits near bfg, so the pair is balanced
XNb3c    bfd         bfd   bfm  vss  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNb3     bfm         bfm   vss  vss  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNb4c    bfg         bfd   bfn  vss  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XNb4     bfn         bfm   vss  vss  sg13_lv_nmos w=2u    l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCbg     bfg         vss             cap_cmim     w=20u   l=20u                                           $ dominant pole

* flipped voltage follower
* Its local loop gives vref a DC output impedance of a few ohm, so the ladder's
* code-dependent current does not move vref. It sources up to the 12 uA of
* XPbsrc and sinks through XNbsink without limit.
XNbfol   bfx         bfg   vref vss  sg13_lv_nmos w=16u   l=0.5u  ng=2 as=5.44p  ad=3.04p  ps=33.4u pd=16.8u  $ L 0.5, low threshold keeps bfg under 0.8 V at -40 C
XPbsrc   bfx         bgg   vdd  vdd  sg13_lv_pmos w=104u  l=2u    ng=4 as=27.6p  ad=19.8p  ps=158u  pd=106u  $ about 12 uA
XNbsink  vref        bfx   vss  vss  sg13_lv_nmos w=2u    l=1u    ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u

*------------------------------------------------------------------------------
* Beta multiplier
*------------------------------------------------------------------------------
* enable inverter
XNenb    enb         en    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives four small gates
XPenb    enb         en    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ twice XNenb

* beta multiplier, 20 uA a branch
XP3      vbp         vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u  $ gm/ID 12 at 20 uA, tables/gmid_pmos_tt.csv
XP4      vbn         vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u  $ matches XP3
XN1      vbn         vbn   vss  vss  sg13_lv_nmos w=10u   l=0.5u  ng=2 as=3.4p   ad=1.9p   ps=21.4u pd=10.8u  $ gm/ID 17 at 20 uA, tables/gmid_nmos_tt.csv
XN2      vbp         vbn   rs   vss  sg13_lv_nmos w=40u   l=0.5u  ng=8 as=9.1p   ad=7.6p   ps=53.6u pd=43u    $ K = 4 against XN1
XR       rs          vss   vss       rppd         w=2u    l=29u                                           $ 3.8 kOhm sets 20 uA at tt

* start-up
* XNkick pulls vbp into vbn until vbn turns XNsense on. XPweak is long so that its
* standing current stays near a microamp once the core runs.
XNsense  kick        vbn   vss  vss  sg13_lv_nmos w=1u    l=0.5u  ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ holds kick under 0.15 V
XPweak   kick        enb   vdd  vdd  sg13_lv_pmos w=0.15u l=4u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ slow enough to hold, fast enough to kick
XNhold   kick        enb   vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ minimum, DC only
XNkick   vbp         kick  vbn  vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ kick sets restart at slow and cold

* standby clamps
XPoff    vbp         en    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ clamps vbp in a few ns
XNoff    vbn         enb   vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ clamps vbn in a few ns

* outputs
* Both quaddivs mirror 70 uA, 3.5 times XP4, and gblc 18 uA with the falling
* share below. The six cml2cmos inputs only terminate their lines in a diode,
* so they get 5 uA, a quarter of XP4. An output copies XP4 best when its
* consumer's diode sits near vbn.
XPogblc  ibias_gblc  vbp   vdd  vdd  sg13_lv_pmos w=5.4u  l=0.26u ng=2 as=1.84p  ad=1.03p  ps=12.1u pd=6.16u  $ 18 uA, the rest comes from XPcfo
XPoqdl   ibias_qdl   vbp   vdd  vdd  sg13_lv_pmos w=21u   l=0.26u ng=7 as=4.62p  ad=4.62p  ps=28.3u pd=28.3u  $ 70 uA, 340 mV of divider swing at ss and -40 C
XPoqdf   ibias_qdf   vbp   vdd  vdd  sg13_lv_pmos w=21u   l=0.26u ng=7 as=4.62p  ad=4.62p  ps=28.3u pd=28.3u
XPoc2c0  ibias_c2c0  vbp   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.26u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPoc2c1  ibias_c2c1  vbp   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.26u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPoc2c2  ibias_c2c2  vbp   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.26u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPoc2c3  ibias_c2c3  vbp   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.26u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPoc2cf  ibias_c2cf  vbp   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.26u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XPoc2cd  ibias_c2cd  vbp   vdd  vdd  sg13_lv_pmos w=1.5u  l=0.26u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u

*------------------------------------------------------------------------------
* Falling share of gblc's current
*------------------------------------------------------------------------------
* The beta multiplier's current follows T / R, so at ss and -40 C it gave gblc
* 31 uA and the core lacked start-up margin. vref across rsil (+3100 ppm/C)
* gives a current that falls with temperature, and gblc takes 42 of its 61 uA
* (tt) from it, 50 uA at slow and 53 uA at ss and -40 C.
* XNcr is a quarter of XNbfol at XNbfol's density, so cfg sits where bfg does
* and XNcf, at the same density, puts cfs near vref. It stays on in standby,
* so cfg never has to be recharged. In standby the foot and the drain are both
* opened and XNchold ties cfs to vref, so that XNcf's gate and source are
* already at their running levels when en rises.
XPcr     cfg         bgg   vdd  vdd  sg13_lv_pmos w=26u   l=2u    ng=1 as=8.84p  ad=8.84p  ps=52.7u pd=52.7u  $ a quarter of XPbsrc, about 2.7 uA
XNcr     cfg         cfg   vref vss  sg13_lv_nmos w=4u    l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ a quarter of XNbfol
XPcfd    cfd         cfd   vdd  vdd  sg13_lv_pmos w=13u   l=0.26u ng=4 as=2.6p   ad=2.6p   ps=17.2u pd=17.2u
XPcfo    ibias_gblc  cfd   vdd  vdd  sg13_lv_pmos w=13u   l=0.26u ng=4 as=2.6p   ad=2.6p   ps=17.2u pd=17.2u  $ copies XPcfd
XNcd     cfd         en    cfx  vss  sg13_lv_nmos w=8u    l=0.13u ng=2 as=2.08p  ad=1.36p  ps=16.2u pd=8.68u  $ drain switch, a cascode when on
XNcf     cfx         cfg   cfs  vss  sg13_lv_nmos w=52u   l=0.5u  ng=6 as=10.4p  ad=8.7p   ps=64.4u pd=53.6u  $ XNbfol's density, so cfs sits near vref
XRcf     cfs         cfr   vss       rsil         w=0.5u  l=537u                                          $ 7.4 kOhm, 42 uA at tt
XNcen    cfr         en    vss  vss  sg13_lv_nmos w=6u    l=0.13u ng=2 as=1.56p  ad=1.02p  ps=12.1u pd=6.68u  $ 4 mV at 42 uA
XNchold  cfs         enb   vref vss  sg13_lv_nmos w=0.15u l=1u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak, carries only leakage
XPcoff   cfd         en    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ clamps the mirror in standby

* wire estimates
Cwvbp    vbp         vss   30f
Cwvbn    vbn         vss   10f
Cwrs     rs          vss   5f
Cwkick   kick        vss   2f
Cwenb    enb         vss   3f
Cwbga    bga         vss   4f
Cwbgb    bgb         vss   4f
Cwbgc    bgc         vss   3f
Cwbge    bge         vss   3f
Cwbgr    bgr         vss   3f
Cwbgg    bgg         vss   10f
Cwbgk    bgk         vss   3f
Cwbka    bka         vss   2f
Cwbkb    bkb         vss   2f
Cwbkc    bkc         vss   2f
Cwbgd    bgd         vss   3f
Cwbgt    bgt         vss   2f
Cwbgs    bgs         vss   2f
Cwbft    bft         vss   2f
Cwbfd    bfd         vss   2f
Cwbfg    bfg         vss   3f
Cwbfm    bfm         vss   1f
Cwbfn    bfn         vss   1f
Cwbfx    bfx         vss   3f
Cwvref   vref        vss   20f
Cwcfd    cfd         vss   5f
Cwcfx    cfx         vss   3f
Cwcfg    cfg         vss   3f
Cwcfs    cfs         vss   20f
Cwcfr    cfr         vss   2f
.ends bias
