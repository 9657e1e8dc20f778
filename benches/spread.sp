hokan_analog operating point with the trim held at 32, for the spread by device group
.include macro.inc
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.nodeset v(vref)=1.23 v(xdut.gate)=2.21 v(xdut.vcore)=1.38 v(xdut.c1)=1.17 v(xdut.c2)=1.17 v(xdut.vb)=1.04
+ v(xdut.e1)=0.48 v(xdut.e2)=0.39 v(xdut.x)=0.37 v(xdut.d1)=0.75 v(xdut.d2)=0.75

.control
op
let vref_mv = 1000 * v(vref)
print vref_mv
.endc
.end
