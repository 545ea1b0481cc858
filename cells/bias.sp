*------------------------------------------------------------------------------
* bias.sp  Beta-multiplier reference with nine 50 uA outputs
*------------------------------------------------------------------------------
.subckt bias en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2
+ ibias_c2c3 ibias_c2cf ibias_c2cd vdd vss

* enable inverter
XNenb    enb         en    vss  vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u  $ drives six small gates
XPenb    enb         en    vdd  vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ twice XNenb

* beta multiplier, 50 uA a branch
XP3      vbp         vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u  $ gm/ID 8 at 50 uA, tables/gmid_pmos_tt.csv
XP4      vbn         vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u  $ matches XP3
XN1      vbn         vbn   vss  vss  sg13_lv_nmos w=10u   l=0.5u  ng=2 as=3.4p   ad=1.9p   ps=21.4u pd=10.8u  $ gm/ID 12 at 50 uA, tables/gmid_nmos_tt.csv
XN2      vbp         vbn   rs   vss  sg13_lv_nmos w=40u   l=0.5u  ng=8 as=9.1p   ad=7.6p   ps=53.6u pd=43u    $ K = 4 against XN1
XR       rs          vss   vss       rppd         w=2u    l=13u                                           $ 1.7 kOhm sets 50 uA at tt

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

* filter capacitors
* Both capacitors are switched off the core in standby and keep their charge.
* They are kept small because the charge they share with the clamped gates on
* wake is what sets the restart time (0.6 pF on vbp gave 34 ns at tt).
XNcapp   vbp         en    cp   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ transmission gate at mid-rail
XPcapp   vbp         enb   cp   vdd  sg13_lv_pmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ transmission gate at mid-rail
XCp      vdd         cp              cap_cmim     w=8u    l=8u                                            $ 96 fF
XNcapn   vbn         en    cn   vss  sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ vbn near 0.4 V, NMOS suffices
XCn      cn          vss             cap_cmim     w=14u   l=14u                                           $ 294 fF

* outputs, each a copy of XP4
* An output copies XP4 best when its consumer's diode sits near vbn (0.38 V at tt).
XPogblc  ibias_gblc  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoqdl   ibias_qdl   vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoqdf   ibias_qdf   vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoc2c0  ibias_c2c0  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoc2c1  ibias_c2c1  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoc2c2  ibias_c2c2  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoc2c3  ibias_c2c3  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoc2cf  ibias_c2cf  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u
XPoc2cd  ibias_c2cd  vbp   vdd  vdd  sg13_lv_pmos w=6u    l=0.26u ng=2 as=2.04p  ad=1.14p  ps=13.4u pd=6.76u

* wire estimates
Cwvbp    vbp         vss   30f
Cwvbn    vbn         vss   10f
Cwrs     rs          vss   5f
Cwkick   kick        vss   2f
Cwenb    enb         vss   3f
Cwcp     cp          vss   3f
Cwcn     cn          vss   3f
.ends bias
