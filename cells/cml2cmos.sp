*------------------------------------------------------------------------------
* cml2cmos.sp  Self-biased CML to rail-to-rail CMOS clock buffer
*------------------------------------------------------------------------------
.subckt cml2cmos inp inn out ibias en vdd vss

* The inputs are AC-coupled because an NMOS pair under the divider's 0.9 V
* common mode cannot pull its output below about 0.7 V. Each input inverter is
* held at its own trip point by its feedback resistor (corner near 130 MHz).
* ibias only terminates the bias line. A foot mirrored from it starved the
* inverters at ss, 1.14 V, -40 C (39 % duty), so the feet are plain switches.

* input coupling and self-bias
xc1     inp      ap       cap_cmim w=8u l=8u                                          ; 100 fF, 5x the inverter gate
xc2     inn      an       cap_cmim w=8u l=8u
xr1     bp       ap       vss      rhigh w=0.5u l=18u                                  ; 50 kohm
xr2     bn       an       vss      rhigh w=0.5u l=18u

* input inverters
xn1     bp       ap       foot     vss  sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; trip point near mid-supply
xp1     bp       ap       vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xn2     bn       an       foot     vss  sg13_lv_nmos w=4u    l=0.13u ng=2  as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp2     bn       an       vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xn3     foot     en       vss      vss  sg13_lv_nmos w=16u   l=0.13u ng=4  as=4.24p ad=3.04p ps=26.1u pd=17.5u
xn4     ibias    ibias    vss      vss  sg13_lv_nmos w=4u    l=0.26u       as=1.36p ad=1.36p ps=8.68u pd=8.68u

* restoring inverter, on a foot like the input inverters
xn5     ca       bp       foota    vss  sg13_lv_nmos w=2u    l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; trip point near the input inverters'
xn6     foota    en       vss      vss  sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u
xp5     ca       bp       vdd      vdd  sg13_lv_pmos w=5.4u  l=0.13u ng=2  as=1.84p ad=1.03p ps=12.2u pd=6.16u  ; centres the lane duty at tt

* dummy gate load on bn, so that inp and inn load the divider equally
xn7     vss      bn       vss      vss  sg13_lv_nmos w=2u    l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp7     vdd      bn       vdd      vdd  sg13_lv_pmos w=5.4u  l=0.13u ng=2  as=1.84p ad=1.03p ps=12.2u pd=6.16u

* output gate and driver, out parked low while en is low
xn8     nd       ca       mid      vss  sg13_lv_nmos w=4u    l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn9     mid      en       vss      vss  sg13_lv_nmos w=4u    l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp8     nd       ca       vdd      vdd  sg13_lv_pmos w=6u    l=0.13u ng=2  as=2.04p ad=1.14p ps=13.4u pd=6.76u  ; against the 4 um stack, keeps the duty flat over the corners
xp9     nd       en       vdd      vdd  sg13_lv_pmos w=4u    l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn10    out      nd       vss      vss  sg13_lv_nmos w=4.9u  l=0.13u ng=2  as=1.67p ad=0.931p ps=11.2u pd=5.66u
xp10    out      nd       vdd      vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; 60 fF lane load

* wire load estimates
cw1     ap       vss      1f
cw2     an       vss      1f
cw3     bp       vss      2f
cw4     bn       vss      2f
cw5     foot     vss      2f
cw6     foota    vss      1f
cw7     ibias    vss      2f
cw8     ca       vss      2f
cw9     nd       vss      2f
cw10    mid      vss      1f

.ends cml2cmos
