*------------------------------------------------------------------------------
* div32.sp  Feedback divider from the tank to div and cnt
*------------------------------------------------------------------------------
.subckt div32 ckp ckn slip rst div cnt ibias_qd ibias_c2c ibias_c2cd en vdd vss

* quadrature divider and clock buffer
xquad    ckp   ckn   ip    in    qp    qn    ibias_qd    en    vdd  vss  quaddiv
xbufi    ip    in    ck    ibias_c2c   en    vdd   vss   cml2cmos

* Q loaded like I
* Each Q output carries the series equivalent of a cml2cmos input at 2 GHz
* (29 fF with 5.1 kohm across it), in place of a second buffer that would
* draw 0.6 mW for nothing. ibias_c2cd, which fed that buffer, is left open, so
* its bias output rests at vdd and carries no current.
xdcp     qp    dqp   cap_cmim w=4.87u l=4.87u                                  ; 37 fF
xdrp     dqp   vss   vss   rppd w=1u l=4.15u                                    ; 1.14 kohm
xdcn     qn    dqn   cap_cmim w=4.87u l=4.87u
xdrn     dqn   vss   vss   rppd w=1u l=4.15u

* counter
xcount   ck    slip  rst   div   cnt   vdd   vss   tspc16

* wire load estimates
cw1      ck    vss   3f
cw2      dqp   vss   1f
cw3      dqn   vss   1f

.ends div32
