hokan_analog driving the sampling capacitor of an ADC at 1 MHz, trim held at 32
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

* SAMPLING LOAD
* The capacitor takes charge from VREF for 400 ns of every 1 us and is emptied to
* ground for 400 ns, so every sample draws csample.VREF from the follower, the worst
* case of a reference that is sampled after a full discharge.
VSAMPLE SAMPLE 0 PULSE(0 1 2.05u 1n 1n 400n 1u)
VEMPTY EMPTY 0 PULSE(0 1 2.55u 1n 1n 400n 1u)
SSAMPLE VREF CS SAMPLE 0 sampling_switch
SEMPTY CS 0 EMPTY 0 sampling_switch
CSAMPLE CS 0 {csample}
.model sampling_switch sw(vt=0.5 vh=0 ron=100 roff=1e12)

.control
tran 2n 22.1u
meas tran vref_quiet avg v(vref) from=1u to=2u
meas tran vref_low min v(vref) from=20u to=21u
meas tran vref_sampled find v(vref) at=20.45u
meas tran vref_before avg v(vref) from=20.9u to=21u
meas tran vref_average avg v(vref) from=16u to=21u
let droop_mv = 1e3 * (vref_quiet - vref_low)
let sample_error_mv = 1e3 * (vref_sampled - vref_quiet)
let before_mv = 1e3 * (vref_before - vref_quiet)
let shift_mv = 1e3 * (vref_average - vref_quiet)
print droop_mv sample_error_mv before_mv shift_mv
wrdata sampling.txt v(vref)
.endc
.end
