* Power-up of hokan from a supply ramp of ramp_us, calibration and settling. VDDD is up
* before VDD and VREF carries 10 pF. Figures are printed by hokan.powerup.
.include macro.inc
.param tstop={(ramp_us + 80) * 1u}

* SUPPLIES
VVDD VDDSRC 0 PWL(0 0 2u 0 {2u + ramp_us * 1u} {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10

* CLOCK AND RESET THROUGH KIT CELLS
VCLK CLKSRC 0 PULSE(0 {vddd} {clock_us * 1u + 0.5u} 5n 5n 495n 1u)
RCLK CLKSRC CLKIN 1k
XCLKBUF CLK CLKIN VDDD 0 sg13g2_buf_1
VRST RSTSRC 0 PWL(0 0 1u 0 1.005u {vddd})
RRST RSTSRC RSTIN 1k
XRSTBUF RST_N RSTIN VDDD 0 sg13g2_buf_1

* MACRO
XDUT VDD VDDD 0 CLK RST_N VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE hokan
CLOAD VREF 0 10p

.tran 100n {tstop}

.control
save v(vddsrc) v(vref) v(done) v(xdut.hold) v(xdut.xanalog.gate) i(vvdd)
+ v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(xdut.xanalog.e1) v(xdut.xanalog.e2)
+ v(xdut.xanalog.q6e) v(xdut.xanalog.q6c)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.lclk) v(xdut.cmp)
* The run ends 8 us after DONE rises. In the closing CI runs of the rebuilt core VREF
* was within 1 mV of its last value from DONE on at every corner (at most 0.5 us later
* at ff_hot), and the supply current is averaged over the last 6 us, six clock cycles.
* tstop only bounds a run in which DONE never rises, which then fails for want of its
* crossing.
stop when v(done) > 0.54
run
let done_time = time[length(time) - 1]
delete all
let end_time = done_time + 8u
stop when time > $&end_time
resume
let vce1 = v(xdut.xanalog.c1) - v(xdut.xanalog.e1)
let vce2 = v(xdut.xanalog.c2) - v(xdut.xanalog.e2)
let vce6 = v(xdut.xanalog.q6c) - v(xdut.xanalog.q6e)
let idd = -i(vvdd)
wrdata latch.txt v(xdut.lclk) v(xdut.cmp)
wrdata powerup.txt v(vddsrc) v(vref) v(done) v(xdut.hold) v(xdut.xanalog.gate) idd vce1 vce2 vce6 v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
