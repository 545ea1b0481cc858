*------------------------------------------------------------------------------
* dtc.sp  Binary-weighted RC delay line on the detector reference
*------------------------------------------------------------------------------
* The code pins must change only while ref is low, which the logic does by
* registering them on the falling edge of ref. A change under a rising edge
* gives an in-between delay, and the output latch keeps any glitch of a change
* while ref is low away from refd.
.subckt dtc ref dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 refd vdd vss

* reference buffer
xninb         refb         ref          vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ the tables/fo4.csv inverter, light on the ref net
xpinb         refb         ref          vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnina         refa         refb         vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ same as a regenerating inverter
xpina         refa         refb         vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* delay cells
* Five equal cells: the fine cell (dtc7 to dtc0), bit8, bit9a and bit9b (dtc9),
* and a replica that gives bit9b the same follower as the others, so the carry
* from 511 to 512 is one unit step like every other carry.
xndrive_fine  drive_fine   refa         vss          vss  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ about 430 ohm at 0.6 V (tables/gmid_nmos_tt.csv), a quarter of the rppd
xpdrive_fine  drive_fine   refa         vdd          vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xr_fine       drive_fine   node_fine    vss               rppd         w=0.5u  l=3u                                               $ 1.7 kohm, rppd for its small corner spread
xnregen_fine  tap_fine     node_fine    vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ light on the node, trip point near mid-rail
xpregen_fine  tap_fine     node_fine    vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

xndrive_bit8  drive_bit8   tap_fine     vss          vss  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpdrive_bit8  drive_bit8   tap_fine     vdd          vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xr_bit8       drive_bit8   node_bit8    vss               rppd         w=0.5u  l=3u
xnregen_bit8  tap_bit8     node_bit8    vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpregen_bit8  tap_bit8     node_bit8    vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

xndrive_bit9a drive_bit9a  tap_bit8     vss          vss  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpdrive_bit9a drive_bit9a  tap_bit8     vdd          vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xr_bit9a      drive_bit9a  node_bit9a   vss               rppd         w=0.5u  l=3u
xnregen_bit9a tap_bit9a    node_bit9a   vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpregen_bit9a tap_bit9a    node_bit9a   vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

xndrive_bit9b drive_bit9b  tap_bit9a    vss          vss  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpdrive_bit9b drive_bit9b  tap_bit9a    vdd          vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xr_bit9b      drive_bit9b  node_bit9b   vss               rppd         w=0.5u  l=3u
xnregen_bit9b tap_bit9b    node_bit9b   vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpregen_bit9b tap_bit9b    node_bit9b   vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

xndrive_rep   drive_rep    tap_bit9b    vss          vss  sg13_lv_nmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpdrive_rep   drive_rep    tap_bit9b    vdd          vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xr_rep        drive_rep    node_rep     vss               rppd         w=0.5u  l=3u
xnregen_rep   tap_rep      node_rep     vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpregen_rep   tap_rep      node_rep     vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* switched loads
* Each node falls on the rising edge of ref. A load whose line is low stays
* inverted down to its threshold, past the follower's trip point, and a load
* whose line is high sees only its overlap and depletion capacitance.
xload0        line0        node_fine    line0        vss  sg13_lv_nmos w=0.15u l=0.33u as=0.044p ad=0.044p ps=0.88u  pd=0.88u   $ unit load, steps of 0.55 to 0.90 ps over the corners
xload1        line1        node_fine    line1        vss  sg13_lv_nmos w=0.15u l=0.33u m=2   as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload2        line2        node_fine    line2        vss  sg13_lv_nmos w=0.15u l=0.33u m=4   as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload3        line3        node_fine    line3        vss  sg13_lv_nmos w=0.15u l=0.33u m=8   as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload4        line4        node_fine    line4        vss  sg13_lv_nmos w=0.15u l=0.33u m=16  as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload5        line5        node_fine    line5        vss  sg13_lv_nmos w=0.15u l=0.33u m=32  as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload6        line6        node_fine    line6        vss  sg13_lv_nmos w=0.15u l=0.33u m=64  as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload7        line7        node_fine    line7        vss  sg13_lv_nmos w=0.15u l=0.33u m=128 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload8        line8        node_bit8    line8        vss  sg13_lv_nmos w=0.15u l=0.33u m=256 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload9a       line9a       node_bit9a   line9a       vss  sg13_lv_nmos w=0.15u l=0.33u m=256 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload9b       line9b       node_bit9b   line9b       vss  sg13_lv_nmos w=0.15u l=0.33u m=256 as=0.044p ad=0.044p ps=0.88u pd=0.88u
xload_rep     vdd          node_rep     vdd          vss  sg13_lv_nmos w=0.15u l=0.33u m=256 as=0.044p ad=0.044p ps=0.88u pd=0.88u   $ always off, as bit9b at code 0

* line drivers
* Every line is built of identical slices of one driver and one load. The loads'
* channel charge bounces each line a little as the node falls, and equal slices
* bounce alike, so the binary weights hold at every carry. Lines of unequal
* drivers gave carry errors of up to 2 ps.
xnline0       line0        dtc0         vss          vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ one slice: line low selects the load
xpline0       line0        dtc0         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u  pd=0.98u
xnline1       line1        dtc1         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=2   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline1       line1        dtc1         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=2   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline2       line2        dtc2         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=4   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline2       line2        dtc2         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=4   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline3       line3        dtc3         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=8   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline3       line3        dtc3         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=8   as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline4       line4        dtc4         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=16  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline4       line4        dtc4         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=16  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline5       line5        dtc5         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=32  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline5       line5        dtc5         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=32  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline6       line6        dtc6         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=64  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline6       line6        dtc6         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=64  as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline7       line7        dtc7         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=128 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline7       line7        dtc7         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=128 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline8       line8        dtc8         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline8       line8        dtc8         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline9a      line9a       dtc9         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ one line a cell, so bit9a's bounce never reaches bit9b
xpline9a      line9a       dtc9         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnline9b      line9b       dtc9         vss          vss  sg13_lv_nmos w=0.15u l=0.13u m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpline9b      line9b       dtc9         vdd          vdd  sg13_lv_pmos w=0.15u l=0.13u m=256 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output latch
* refd sets on the replica's rising edge while refa is high and clears with
* refa, so nothing that moves while ref is low reaches the detector.
xnset_ref     holdb        refa         oai          vss  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnset_tap     oai          tap_rep      vss          vss  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnkeep        oai          refd         vss          vss  sg13_lv_nmos w=1u    l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpclear       holdb        refa         vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpset_tap     holdb        tap_rep      poai         vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xpkeep        poai         refd         vdd          vdd  sg13_lv_pmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xnout         refd         holdb        vss          vss  sg13_lv_nmos w=2u    l=0.13u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ drives the detector's tail and precharge
xpout         refd         holdb        vdd          vdd  sg13_lv_pmos w=4u    l=0.13u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* wire loads (estimates)
cw_refb       refb         vss   1f
cw_refa       refa         vss   2f
cw_drive_fine drive_fine   vss   1f
cw_drive_bit8 drive_bit8   vss   1f
cw_drive_9a   drive_bit9a  vss   1f
cw_drive_9b   drive_bit9b  vss   1f
cw_drive_rep  drive_rep    vss   1f
cw_node_fine  node_fine    vss   4f
cw_node_bit8  node_bit8    vss   4f
cw_node_9a    node_bit9a   vss   4f
cw_node_9b    node_bit9b   vss   4f
cw_node_rep   node_rep     vss   4f
cw_tap_fine   tap_fine     vss   1f
cw_tap_bit8   tap_bit8     vss   1f
cw_tap_9a     tap_bit9a    vss   1f
cw_tap_9b     tap_bit9b    vss   1f
cw_tap_rep    tap_rep      vss   1f
* a line's wire runs along its slices, 0.05 fF each
cw_line0      line0        vss   0.05f
cw_line1      line1        vss   0.1f
cw_line2      line2        vss   0.2f
cw_line3      line3        vss   0.4f
cw_line4      line4        vss   0.8f
cw_line5      line5        vss   1.6f
cw_line6      line6        vss   3.2f
cw_line7      line7        vss   6.4f
cw_line8      line8        vss   12.8f
cw_line9a     line9a       vss   12.8f
cw_line9b     line9b       vss   12.8f
cw_holdb      holdb        vss   1f
cw_oai        oai          vss   1f
cw_poai       poai         vss   1f
cw_refd       refd         vss   3f

.ends dtc
