*------------------------------------------------------------------------------
* div32.sp  Feedback divider from the tank to div and cnt
*------------------------------------------------------------------------------
.subckt div32 ckp ckn slip rst div cnt ibias_qd ibias_c2c ibias_c2cd en vdd vss

* quadrature divider, Q loaded like I
xquad    ckp   ckn   ip    in    qp    qn    ibias_qd    en    vdd  vss  quaddiv
xbufi    ip    in    ck    ibias_c2c   en    vdd   vss   cml2cmos
xbufq    qp    qn    ckq   ibias_c2cd  en    vdd   vss   cml2cmos

* counter
xcount   ck    slip  rst   div   cnt   vdd   vss   tspc16

* wire load estimates
cw1      ck    vss   3f
cw2      ckq   vss   5f                                                        ; stands in for the tspc16 clock input

.ends div32
