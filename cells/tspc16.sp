*------------------------------------------------------------------------------
* tspc16.sp  TSPC ripple divider by 16 and 64 with cycle slip
*------------------------------------------------------------------------------
.subckt tspc16 ck slip rst div cnt vdd vss

* Every flop is the nine-transistor TSPC cell, whose output is the inverse
* of its sampled input, so each stage divides by two with its output on D.
* The slip flops run on ckb, so hold only changes while ck is low and the
* gated clock never carries a runt pulse.

* clock inverter
xpc     ckb      ck       vdd      vdd  sg13_lv_pmos w=2u    l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc     ckb      ck       vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slip sampled on the falling edge of ck
xpa1    ua       slip     vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa2    xa       ckb      ua       vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna1    xa       slip     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa3    ya       ckb      vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna2    ya       xa       va       vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna3    va       ckb      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa4    na       ya       vdd      vdd  sg13_lv_pmos w=1.5u  l=0.13u       as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 2 GHz cells at 1 um against a 68 ps FO4, tables/fo4.csv
xna4    na       ckb      wa       vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna5    wa       ya       vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* one ck cycle later
xpb1    ub       na       vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb2    xb       ckb      ub       vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb1    xb       na       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpb3    yb       ckb      vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb2    yb       xb       vb       vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb3    vb       ckb      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb4    sb       yb       vdd      vdd  sg13_lv_pmos w=1.5u  l=0.13u       as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb4    sb       ckb      wb       vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb5    wb       yb       vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold for one cycle after slip rises
xph1    uh       na       vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph2    hold     sb       uh       vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh1    hold     na       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnh2    hold     sb       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gated clock
xpg1    ug       hold     vdd      vdd  sg13_lv_pmos w=2u    l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the four clock gates of stage 1
xpg2    ckg      ckb      ug       vdd  sg13_lv_pmos w=2u    l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xng1    ckg      hold     vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xng2    ckg      ckb      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1, 1 GHz
* rst pulls x1 low and opens its pull-up, so stage 1 stops at the next ck
* edge without a static fight and the later stages see no clock. After rst
* falls, the first ck rising edge sets every stage and div rises one ripple
* delay later.
xp11    u1       q1       vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr1    r1       rst      u1       vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp12    x1       ckg      r1       vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn11    x1       q1       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp13    y1       ckg      vdd      vdd  sg13_lv_pmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn12    y1       x1       v1       vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn13    v1       ckg      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp14    q1       y1       vdd      vdd  sg13_lv_pmos w=1.5u  l=0.13u       as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn14    q1       ckg      w1       vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn15    w1       y1       vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnr1    x1       rst      vss      vss  sg13_lv_nmos w=1u    l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnq1    q1       rst      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 2
xp21    u2       q2       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp22    x2       q1       u2       vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn21    x2       q2       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp23    y2       q1       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn22    y2       x2       v2       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn23    v2       q1       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp24    q2       y2       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u       as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn24    q2       q1       w2       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn25    w2       y2       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnq2    q2       rst      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 3
xp31    u3       q3       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp32    x3       q2       u3       vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn31    x3       q3       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp33    y3       q2       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn32    y3       x3       v3       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn33    v3       q2       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp34    q3       y3       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u       as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn34    q3       q2       w3       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn35    w3       y3       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnq3    q3       rst      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 4
xp41    u4       div      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp42    x4       q3       u4       vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn41    x4       div      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp43    y4       q3       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn42    y4       x4       v4       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn43    v4       q3       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp44    div      y4       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u       as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn44    div      q3       w4       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn45    w4       y4       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnq4    div      rst      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 5
xp51    u5       q5       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp52    x5       div      u5       vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn51    x5       q5       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp53    y5       div      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn52    y5       x5       v5       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn53    v5       div      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp54    q5       y5       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u       as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn54    q5       div      w5       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn55    w5       y5       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnq5    q5       rst      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 6
xp61    u6       cnt      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp62    x6       q5       u6       vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn61    x6       cnt      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u       as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp63    y6       q5       vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn62    y6       x6       v6       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn63    v6       q5       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp64    cnt      y6       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u       as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn64    cnt      q5       w6       vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn65    w6       y6       vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnq6    cnt      rst      vss      vss  sg13_lv_nmos w=0.5u  l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load estimates
cw1     r1       vss      1f
cw2     ckb      vss      2f
cw3     xa       vss      1f
cw4     ya       vss      1f
cw5     ua       vss      1f
cw6     va       vss      1f
cw7     wa       vss      1f
cw8     na       vss      1f
cw9     xb       vss      1f
cw10    yb       vss      1f
cw11    ub       vss      1f
cw12    vb       vss      1f
cw13    wb       vss      1f
cw14    sb       vss      1f
cw15    uh       vss      1f
cw16    hold     vss      1f
cw17    ug       vss      1f
cw18    ckg      vss      2f
cw19    x1       vss      1f
cw20    y1       vss      1f
cw21    u1       vss      1f
cw22    v1       vss      1f
cw23    w1       vss      1f
cw24    q1       vss      2f
cw25    x2       vss      1f
cw26    y2       vss      1f
cw27    u2       vss      1f
cw28    v2       vss      1f
cw29    w2       vss      1f
cw30    q2       vss      2f
cw31    x3       vss      1f
cw32    y3       vss      1f
cw33    u3       vss      1f
cw34    v3       vss      1f
cw35    w3       vss      1f
cw36    q3       vss      1f
cw37    x4       vss      1f
cw38    y4       vss      1f
cw39    u4       vss      1f
cw40    v4       vss      1f
cw41    w4       vss      1f
cw42    x5       vss      1f
cw43    y5       vss      1f
cw44    u5       vss      1f
cw45    v5       vss      1f
cw46    w5       vss      1f
cw47    q5       vss      1f
cw48    x6       vss      1f
cw49    y6       vss      1f
cw50    u6       vss      1f
cw51    v6       vss      1f
cw52    w6       vss      1f

.ends tspc16
