model: held collector difference at code 32 and the step to code 33, closed loop at 27 C
.include ../macro.inc
* HOLD, SHORT, PRESET and the latch clock are tied low, so the loop is closed as in
* normal operation. Bit 0 follows Z, so a DC sweep of Z carries the loop from code 32
* to 33 without a second operating point.

* SUPPLIES
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10

* CODE
VZ ZCTL 0 0
BZ ZSRC 0 V = v(zctl) * v(vdddsrc)
RZ ZSRC ZIN 1k
XBUFZ CODE0 ZIN VDDD 0 sg13g2_buf_1
XTIELO1 CODE1 VDDD 0 sg13g2_tielo
XTIELO2 CODE2 VDDD 0 sg13g2_tielo
XTIELO3 CODE3 VDDD 0 sg13g2_tielo
XTIELO4 CODE4 VDDD 0 sg13g2_tielo
XTIEHI5 CODE5 VDDD 0 sg13g2_tiehi
XTIELO6 HOLD VDDD 0 sg13g2_tielo
XTIELO7 SHORT VDDD 0 sg13g2_tielo
XTIELO8 PRESET VDDD 0 sg13g2_tielo
XTIELO9 LCLK VDDD 0 sg13g2_tielo

* MACRO
XA VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p

* The held difference is a few tens of uV, so the loop is solved far tighter than the
* macro's benches need.
.option reltol=1e-6 vntol=1e-9

.control
save v(xa.c1) v(xa.c2) v(vref)
dc vz 0 1 0.05
let held = v(xa.c2) - v(xa.c1)
wrdata trim.txt held v(vref)
.endc
.end
