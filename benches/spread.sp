hokan_analog operating point with the trim held at 32, for the spread by device group
.include macro.inc
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.nodeset v(vref)=1.23 v(xdut.gate)=2.21

.control
op
let vref_mv = 1000 * v(vref)
print vref_mv
.endc
.end
