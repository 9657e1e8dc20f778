hokan_analog supply rejection at 1 kHz, trim held at 32
.include macro.inc
VVDD VDDSRC 0 {vdd} AC 1
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.nodeset v(vref)=1.23 v(xdut.gate)=2.21

.control
op
print v(vref)
ac dec 10 10 1meg
meas ac gain_1k find vdb(vref) at=1k
let psrr_1k_db = -gain_1k
print psrr_1k_db
.endc
.end
