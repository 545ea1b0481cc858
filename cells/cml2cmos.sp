*------------------------------------------------------------------------------
* cml2cmos.sp  Self-biased CML to rail-to-rail CMOS clock buffer
*------------------------------------------------------------------------------
.subckt cml2cmos inp inn out ibias en vdd vss

* The inputs are AC-coupled because an NMOS pair under the divider's 0.8 V
* common mode cannot pull its output near ground. The input inverter is
* held at its own trip point by its feedback resistor (corner near 130 MHz).
* ibias only terminates the bias line. A foot mirrored from it starved the
* inverters at ss, 1.14 V, -40 C (39 % duty), so the feet are plain switches.

* input coupling and self-bias
xc1     inp      ap       cap_cmim w=8u l=8u                                          ; 100 fF, 3x the inverter gate
xc2     inn      an       cap_cmim w=8u l=8u
xr1     bp       ap       vss      rhigh w=0.5u l=18u                                  ; 50 kohm
xr2     bp       an       vss      rhigh w=0.5u l=18u

* input inverter
xn1     bp       ap       foot     vss  sg13_lv_nmos w=4u    l=0.26u       as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.26 um, no length-mismatch gain near the trip point
xp1     bp       ap       vdd      vdd  sg13_lv_pmos w=10.8u l=0.13u ng=2  as=3.67p ad=2.05p ps=23u pd=11.6u  ; 2.7x the NMOS, trip point near mid-supply
xn3     foot     en       vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xn4     ibias    ibias    vss      vss  sg13_lv_nmos w=4u    l=0.26u       as=1.36p ad=1.36p ps=8.68u pd=8.68u

* gate load on inn
* inn sees the input inverter's gates without its current, so that each divider
* output is loaded alike and the complementary side draws nothing.
xn2     vss      an       vss      vss  sg13_lv_nmos w=4u    l=0.26u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp2     vdd      an       vdd      vdd  sg13_lv_pmos w=10.8u l=0.13u ng=2  as=3.67p ad=2.05p ps=23u pd=11.6u

* restoring inverter, AC-coupled and self-biased like the input inverter
* Its own feedback resistor holds it at its own trip point, so the input
* inverter's trip-point mismatch and its drift at -40 C never reach the duty.
xc3     bp       aq       cap_cmim w=8u l=8u                                          ; 100 fF, 4x the restoring gates
xr3     ca       aq       vss      rhigh w=0.5u l=18u                                  ; 50 kohm
xn5     ca       aq       foota    vss  sg13_lv_nmos w=3u    l=0.26u       as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn6     foota    en       vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xp5     ca       aq       vdd      vdd  sg13_lv_pmos w=8.1u  l=0.13u ng=2  as=2.75p ad=1.54p ps=17.6u pd=8.86u  ; the input inverter's ratio

* output gate and driver, out parked low while en is low
xn8     nd       ca       mid      vss  sg13_lv_nmos w=4u    l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn9     mid      en       vss      vss  sg13_lv_nmos w=4u    l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp8     nd       ca       vdd      vdd  sg13_lv_pmos w=6u    l=0.13u ng=2  as=2.04p ad=1.14p ps=13.4u pd=6.76u  ; against the 4 um stack, centres the lane duty
xp9     nd       en       vdd      vdd  sg13_lv_pmos w=4u    l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn10    out      nd       vss      vss  sg13_lv_nmos w=4.9u  l=0.13u ng=2  as=1.67p ad=0.931p ps=11.2u pd=5.66u
xp10    out      nd       vdd      vdd  sg13_lv_pmos w=9.6u  l=0.13u ng=2  as=3.26p ad=1.82p ps=20.6u pd=10.5u  ; 60 fF lane load, centres the duty over corners

* wire load estimates
cw1     ap       vss      1f
cw2     an       vss      1f
cw3     bp       vss      3f
cw5     foot     vss      1f
cw6     foota    vss      1f
cw7     ibias    vss      2f
cw8     ca       vss      2f
cw11    aq       vss      1f
cw9     nd       vss      2f
cw10    mid      vss      1f

.ends cml2cmos
