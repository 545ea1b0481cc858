cosim_check: ilcm_ctrl in d_cosim between bridges and kit buffers
*------------------------------------------------------------------------------
* cosim_check.sp  d_cosim chain check for the loop logic
*------------------------------------------------------------------------------
* Needs loop_logic.vvp, compiled with default parameters, in the run folder.

.option method=trap

*------------------------------------------------------------------------------
* Supplies and stimulus
*------------------------------------------------------------------------------

vdd      vdd      0   {vdd}
vss      vss      0   0

* ref, 125 MHz with 40 ps edges behind 50 ohm
vref     ref_src  vss PULSE(0 {vdd} 1n 40p 40p 3.96n 8n)
rref     ref_src  ref 50
cref     ref      vss 5f

* early, high through ref edge 19 and low after it, changing 2 ns after ref
* as the detector's latch would
vearly   early_src vss PWL(0 {vdd} 155n {vdd} 155.04n 0)
rearly   early_src early 1k
cearly   early    vss 5f

*------------------------------------------------------------------------------
* Logic
*------------------------------------------------------------------------------

* Bridge and d_cosim delays are 1 ps, against their 1 ns defaults, so the
* outputs move about as fast as a flip-flop's would.
aref     [ref early] [d_clk d_early] to_logic
.model to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

alogic   [d_clk d_early]
+        [ d_band14 d_band13 d_band12 d_band11 d_band10 d_band9 d_band8 d_band7 d_band6 d_band5
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2
+ d_dac1 d_dac0 d_dtc9 d_dtc8 d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_wcode1
+ d_wcode0 d_inj_en d_slip d_div_rst d_en ]
+        loop_logic
.model loop_logic d_cosim (simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1p)

aout
+        [ d_band14 d_band13 d_band12 d_band11 d_band10 d_band9 d_band8 d_band7 d_band6 d_band5
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2
+ d_dac1 d_dac0 d_dtc9 d_dtc8 d_dtc7 d_dtc6 d_dtc5 d_dtc4 d_dtc3 d_dtc2 d_dtc1 d_dtc0 d_wcode1
+ d_wcode0 d_inj_en d_slip d_div_rst d_en ]
+        [ a_band14 a_band13 a_band12 a_band11 a_band10 a_band9 a_band8 a_band7 a_band6 a_band5
+ a_band4 a_band3 a_band2 a_band1 a_band0 a_dac9 a_dac8 a_dac7 a_dac6 a_dac5 a_dac4 a_dac3 a_dac2
+ a_dac1 a_dac0 a_dtc9 a_dtc8 a_dtc7 a_dtc6 a_dtc5 a_dtc4 a_dtc3 a_dtc2 a_dtc1 a_dtc0 a_wcode1
+ a_wcode0 a_inj_en a_slip a_div_rst a_en ]
+        from_logic
.model from_logic dac_bridge (out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

*------------------------------------------------------------------------------
* Output buffers and loads
*------------------------------------------------------------------------------

xband14   band14   a_band14   vdd vss sg13g2_buf_1
xband13   band13   a_band13   vdd vss sg13g2_buf_1
xband12   band12   a_band12   vdd vss sg13g2_buf_1
xband11   band11   a_band11   vdd vss sg13g2_buf_1
xband10   band10   a_band10   vdd vss sg13g2_buf_1
xband9    band9    a_band9    vdd vss sg13g2_buf_1
xband8    band8    a_band8    vdd vss sg13g2_buf_1
xband7    band7    a_band7    vdd vss sg13g2_buf_1
xband6    band6    a_band6    vdd vss sg13g2_buf_1
xband5    band5    a_band5    vdd vss sg13g2_buf_1
xband4    band4    a_band4    vdd vss sg13g2_buf_1
xband3    band3    a_band3    vdd vss sg13g2_buf_1
xband2    band2    a_band2    vdd vss sg13g2_buf_1
xband1    band1    a_band1    vdd vss sg13g2_buf_1
xband0    band0    a_band0    vdd vss sg13g2_buf_1
xdac9     dac9     a_dac9     vdd vss sg13g2_buf_1
xdac8     dac8     a_dac8     vdd vss sg13g2_buf_1
xdac7     dac7     a_dac7     vdd vss sg13g2_buf_1
xdac6     dac6     a_dac6     vdd vss sg13g2_buf_1
xdac5     dac5     a_dac5     vdd vss sg13g2_buf_1
xdac4     dac4     a_dac4     vdd vss sg13g2_buf_1
xdac3     dac3     a_dac3     vdd vss sg13g2_buf_1
xdac2     dac2     a_dac2     vdd vss sg13g2_buf_1
xdac1     dac1     a_dac1     vdd vss sg13g2_buf_1
xdac0     dac0     a_dac0     vdd vss sg13g2_buf_1
xdtc9     dtc9     a_dtc9     vdd vss sg13g2_buf_1
xdtc8     dtc8     a_dtc8     vdd vss sg13g2_buf_1
xdtc7     dtc7     a_dtc7     vdd vss sg13g2_buf_1
xdtc6     dtc6     a_dtc6     vdd vss sg13g2_buf_1
xdtc5     dtc5     a_dtc5     vdd vss sg13g2_buf_1
xdtc4     dtc4     a_dtc4     vdd vss sg13g2_buf_1
xdtc3     dtc3     a_dtc3     vdd vss sg13g2_buf_1
xdtc2     dtc2     a_dtc2     vdd vss sg13g2_buf_1
xdtc1     dtc1     a_dtc1     vdd vss sg13g2_buf_1
xdtc0     dtc0     a_dtc0     vdd vss sg13g2_buf_1
xwcode1   wcode1   a_wcode1   vdd vss sg13g2_buf_1
xwcode0   wcode0   a_wcode0   vdd vss sg13g2_buf_1
xinj_en   inj_en   a_inj_en   vdd vss sg13g2_buf_1
xslip     slip     a_slip     vdd vss sg13g2_buf_1
xdiv_rst  div_rst  a_div_rst  vdd vss sg13g2_buf_1
xen       en       a_en       vdd vss sg13g2_buf_1

* input of the next stage, estimated
cband14   band14   vss 5f
cband13   band13   vss 5f
cband12   band12   vss 5f
cband11   band11   vss 5f
cband10   band10   vss 5f
cband9    band9    vss 5f
cband8    band8    vss 5f
cband7    band7    vss 5f
cband6    band6    vss 5f
cband5    band5    vss 5f
cband4    band4    vss 5f
cband3    band3    vss 5f
cband2    band2    vss 5f
cband1    band1    vss 5f
cband0    band0    vss 5f
cdac9     dac9     vss 5f
cdac8     dac8     vss 5f
cdac7     dac7     vss 5f
cdac6     dac6     vss 5f
cdac5     dac5     vss 5f
cdac4     dac4     vss 5f
cdac3     dac3     vss 5f
cdac2     dac2     vss 5f
cdac1     dac1     vss 5f
cdac0     dac0     vss 5f
cdtc9     dtc9     vss 5f
cdtc8     dtc8     vss 5f
cdtc7     dtc7     vss 5f
cdtc6     dtc6     vss 5f
cdtc5     dtc5     vss 5f
cdtc4     dtc4     vss 5f
cdtc3     dtc3     vss 5f
cdtc2     dtc2     vss 5f
cdtc1     dtc1     vss 5f
cdtc0     dtc0     vss 5f
cwcode1   wcode1   vss 5f
cwcode0   wcode0   vss 5f
cinj_en   inj_en   vss 5f
cslip     slip     vss 5f
cdiv_rst  div_rst  vss 5f
cen       en       vss 5f

*------------------------------------------------------------------------------
* Run and decode
*------------------------------------------------------------------------------

.control
tran 5p 320n 0 20p

let half     = mean(v(vdd)) / 2
let dtc_code = 512*(v(dtc9) gt half) + 256*(v(dtc8) gt half) + 128*(v(dtc7) gt half) + 64*(v(dtc6) gt half) + 32*(v(dtc5) gt half) + 16*(v(dtc4) gt half) + 8*(v(dtc3) gt half) + 4*(v(dtc2) gt half) + 2*(v(dtc1) gt half) + 1*(v(dtc0) gt half)
let dac_code = 512*(v(dac9) gt half) + 256*(v(dac8) gt half) + 128*(v(dac7) gt half) + 64*(v(dac6) gt half) + 32*(v(dac5) gt half) + 16*(v(dac4) gt half) + 8*(v(dac3) gt half) + 4*(v(dac2) gt half) + 2*(v(dac1) gt half) + 1*(v(dac0) gt half)
let band_ones = (v(band0) gt half) + (v(band1) gt half) + (v(band2) gt half) + (v(band3) gt half) + (v(band4) gt half) + (v(band5) gt half) + (v(band6) gt half) + (v(band7) gt half) + (v(band8) gt half) + (v(band9) gt half) + (v(band10) gt half) + (v(band11) gt half) + (v(band12) gt half) + (v(band13) gt half) + (v(band14) gt half)
let wcode_code = 2*(v(wcode1) gt half) + (v(wcode0) gt half)

* codes on the pins
meas tran dtc_at_160 find dtc_code at=160n
meas tran dtc_at_319 find dtc_code at=319.5n
meas tran dac_at_160 find dac_code at=160n
meas tran dac_at_319 find dac_code at=319.5n
meas tran band_at_319 find band_ones at=319.5n
meas tran wcode_at_319 find wcode_code at=319.5n
meas tran en_at_319 find v(en) at=319.5n
meas tran slip_peak max v(slip) from=10n to=320n

* ref edges, rise k+1 is ref rising edge k
meas tran ref_rise2 when v(ref)=half rise=3
meas tran ref_fall2 when v(ref)=half fall=3
meas tran ref_rise4 when v(ref)=half rise=5

* output edges; div_rst falls on the rising edge of its release cycle, ref
* rising edge 4
meas tran inj_fall1 when v(inj_en)=half fall=1 td=10n
meas tran inj_rise1 when v(inj_en)=half rise=1 td=10n
meas tran inj_fall2 when v(inj_en)=half fall=2 td=10n
meas tran div_rst_fall when v(div_rst)=half fall=1 td=10n
meas tran dtc0_first when v(dtc0)=half cross=1 td=10n

let inj_delay_ps     = (inj_fall1 - ref_rise4) * 1e12
let inj_low_ns       = (inj_rise1 - inj_fall1) * 1e9
let skip2_cycles     = (inj_fall2 - inj_fall1) / 8n
let div_rst_delay_ps = (div_rst_fall - ref_rise4) * 1e12
let dtc_delay_ps     = (dtc0_first - ref_fall2) * 1e12
print inj_delay_ps inj_low_ns skip2_cycles div_rst_delay_ps dtc_delay_ps

* Expected codes. Cycle n is ref edge n+2, and LFSR 0x53 skips cycles 3 and
* 23, so cycles 5 and 25 are FTL decisions (early, then late) and the other
* 36 step the DTC, 17 down and then 19 up.
let errors = 0
if abs(dtc_at_160 - 495) > 0.5
  let errors = errors + 1
end
if abs(dtc_at_319 - 514) > 0.5
  let errors = errors + 1
end
if abs(dac_at_160 - 511) > 0.5
  let errors = errors + 1
end
if abs(dac_at_319 - 512) > 0.5
  let errors = errors + 1
end
if abs(band_at_319 - 8) > 0.5
  let errors = errors + 1
end
if abs(wcode_at_319 - 1) > 0.5
  let errors = errors + 1
end
if en_at_319 < half
  let errors = errors + 1
end
if slip_peak > half
  let errors = errors + 1
end
if abs(inj_low_ns - 8) > 0.1
  let errors = errors + 1
end
if abs(skip2_cycles - 20) > 0.01
  let errors = errors + 1
end
if inj_delay_ps < 0 or inj_delay_ps > 200
  let errors = errors + 1
end
if div_rst_delay_ps < 0 or div_rst_delay_ps > 200
  let errors = errors + 1
end
if dtc_delay_ps < 0 or dtc_delay_ps > 200
  let errors = errors + 1
end
echo "cosim_errors = $&errors"
.endc

.end
