*------------------------------------------------------------------------------
* div32.sp  Feedback divider from the tank to div and cnt
*------------------------------------------------------------------------------
.subckt div32 ckp ckn slip rst div cnt ibias_qd ibias_c2c ibias_c2cd en vdd vss

* quadrature divider and clock buffer
xquad    ckp   ckn   ip    in    qp    qn    ibias_qd    en    vdd  vss  quaddiv
xbufi    ip    in    ck    ibias_c2c   en    vdd   vss   cml2cmos

* Q loaded like I
* qp carries the series form of a cml2cmos inp at 2 GHz (27.7 fF with 5.3 kohm
* across it) and qn the gate load of its inn (25.5 fF), in place of a second
* buffer that would draw 0.6 mW for nothing. ibias_c2cd, which fed that buffer,
* is left open, so its bias output rests at vdd and carries no current.
xdcp     qp    dqp   cap_cmim w=4.79u l=4.79u                                  ; 36 fF
xdrp     dqp   vss   vss   rppd w=1u l=4.38u                                    ; 1.2 kohm
xdcn     qn    vss   cap_cmim w=4.04u l=4.04u                                  ; 25.5 fF

* counter
xcount   ck    slip  rst   div   cnt   vdd   vss   tspc16

* wire load estimates
cw1      ck    vss   3f
cw2      dqp   vss   1f

.ends div32
