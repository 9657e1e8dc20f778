hokan_analog start-up from a supply ramp of ramp_us, trim held at 32
.include macro.inc
VVDD VDDSRC 0 PWL(0 0 1u 0 {1u + ramp_us*1u} {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p

.control
save v(vref) v(xdut.c1) v(xdut.c2) v(xdut.xcore.e1) v(xdut.xcore.e) v(xdut.vcore) v(xdut.xcore.q6e)
let stop = (1 + ramp_us + 20) * 1u
let step = stop / 5000
tran $&step $&stop
meas tran vref_v find v(vref) at=$&stop
let vce = max(v(xdut.c1) - v(xdut.xcore.e1)) 
let vce2 = max(v(xdut.c2) - v(xdut.xcore.e))
let vce6 = max(v(xdut.vcore) - v(xdut.xcore.q6e))
let vce_max_v = max(vce, max(vce2, vce6))
print vce_max_v
.endc
.end
