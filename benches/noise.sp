hokan_analog output noise, 0.1 to 10 Hz, estimate from .noise
.include macro.inc
* ngspice has no periodic noise analysis and the clock is stopped after calibration,
* so the closed loop at trim 32 stands for the calibrated macro.
VVDD VDDSRC 0 {vdd} AC 1
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.nodeset v(vref)=1.23 v(xdut.gate)=2.21 v(xdut.vcore)=1.38 v(xdut.c1)=1.17 v(xdut.c2)=1.17 v(xdut.vb)=1.04
+ v(xdut.e1)=0.48 v(xdut.e2)=0.39 v(xdut.x)=0.37 v(xdut.d1)=0.75 v(xdut.d2)=0.75

* KLU gives wrong .noise results, so this deck goes back to the sparse solver.
.option sparse

.control
noise v(vref) vvdd dec 20 0.1 10
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let vn_uvrms = 1e6 * onoise_total
print vn_uvrms
.endc
.end
