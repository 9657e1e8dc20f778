hokan_analog trim step referred to the OTA input, closed loop at codes 31 and 33
.include macro.inc
* HOLD, SHORT, PRESET and the latch clock are tied low, so the loop is closed as in
* normal operation.

* SUPPLIES
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10

* CODE
* Bits 1 to 4 follow A and bit 5 its complement, so A high gives code 31 and A low 33.
* A DC sweep of A carries the solution from one code to the next, because an
* operating point solved afresh at code 33 does not converge at ss_cold.
VA ASRC 0 DC {vddd}
RA ASRC AIN 1k
XBUFA A AIN VDDD 0 sg13g2_buf_1
XTIEHI0 CODE0 VDDD 0 sg13g2_tiehi
XBUF1 CODE1 A VDDD 0 sg13g2_buf_1
XBUF2 CODE2 A VDDD 0 sg13g2_buf_1
XBUF3 CODE3 A VDDD 0 sg13g2_buf_1
XBUF4 CODE4 A VDDD 0 sg13g2_buf_1
XINV5 CODE5 A VDDD 0 sg13g2_inv_1
XTIELO0 HOLD VDDD 0 sg13g2_tielo
XTIELO1 SHORT VDDD 0 sg13g2_tielo
XTIELO2 PRESET VDDD 0 sg13g2_tielo
XTIELO3 LCLK VDDD 0 sg13g2_tielo

* MACRO
XA VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.nodeset v(vref)=1.23 v(xa.gate)=2.21 v(xa.vcore)=1.38 v(xa.c1)=1.17 v(xa.c2)=1.17 v(xa.vb)=1.04
+ v(xa.e1)=0.48 v(xa.e2)=0.39 v(xa.x)=0.37 v(xa.d1)=0.75 v(xa.d2)=0.75

.control
save v(xa.c1) v(xa.c2) v(vdddsrc)
op
let high = v(vdddsrc)
dc va $&high 0 -0.02
let difference = v(xa.c2) - v(xa.c1)
let last = length(difference) - 1
let step_mv = 500 * (difference[last] - difference[0])
print step_mv
.endc
.end
