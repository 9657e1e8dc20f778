hokan_analog supply rejection at 1 kHz, trim held at 32
.include macro.inc
VVDD VDDSRC 0 {vdd} AC 1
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
print v(vref)
ac dec 10 10 1meg
meas ac gain_1k find vdb(vref) at=1k
let psrr_1k_db = -gain_1k
print psrr_1k_db
let psrr_db = -vdb(vref)
wrdata psrr.txt psrr_db
.endc
.end
