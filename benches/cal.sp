hokan calibration with the supply settled, residual offset at the final code
.include macro.inc
* After DONE the loop is closed again, and the OTA's input difference V(INP) - V(INN)
* = V(C2) - V(C1) settles to minus its residual input offset at the trimmed code.

* The HBT array stops this run at the compare edges with 'timestep too small' under
* the trapezoidal rule.
.option method=gear

* SUPPLIES
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10

* CLOCK AND RESET THROUGH KIT CELLS
VCLK CLKSRC 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
RCLK CLKSRC CLKIN 1k
XCLKBUF CLK CLKIN VDDD 0 sg13g2_buf_1
VRST RSTSRC 0 PWL(0 0 1u 0 1.005u {vddd})
RRST RSTSRC RSTIN 1k
XRSTBUF RST_N RSTIN VDDD 0 sg13g2_buf_1

* MACRO
XDUT VDD VDDD 0 CLK RST_N VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE hokan
CLOAD VREF 0 10p

* The residual is read in a window that starts from DONE's rise, so a run in which
* DONE never rises has no offset and fails.
.control
save v(vref) v(done) v(xdut.xanalog.c1) v(xdut.xanalog.c2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.lclk) v(xdut.cmp)
* The run ends 7 us after DONE. In a scratch run at tt that ended with 9 mV of residual,
* V(C2) - V(C1) was within 1 uV of its value at 20 us 5 us after DONE, so the window
* starts there.
stop when v(done) > 0.54
tran 100n 60u
let done_time = time[length(time) - 1]
delete all
let end_time = done_time + 7u
stop when time > $&end_time
resume
wrdata latch.txt v(xdut.lclk) v(xdut.cmp)
meas tran done_at when v(done)=0.54 rise=1
let done_us = 1e6 * done_at
let window_start = done_at + 5u
let window_end = done_at + 7u
meas tran residual avg v(xdut.xanalog.c2) from=$&window_start to=$&window_end
meas tran reference avg v(xdut.xanalog.c1) from=$&window_start to=$&window_end
let offset_mv = 1000 * abs(residual - reference)

* hand-back glitch
meas tran vref_final avg v(vref) from=$&window_start to=$&window_end
let vref_mv = 1000 * vref_final
meas tran vref_high max v(vref) from=$&done_at to=$&window_end
meas tran vref_low min v(vref) from=$&done_at to=$&window_end
let glitch_mv = 1000 * (vref_high - vref_final)
if vref_final - vref_low gt vref_high - vref_final
  let glitch_mv = 1000 * (vref_final - vref_low)
end
let last = length(v(done)) - 1
let code = (v(code0)[last] gt 0.54) + 2 * (v(code1)[last] gt 0.54) + 4 * (v(code2)[last] gt 0.54) + 8 * (v(code3)[last] gt 0.54) + 16 * (v(code4)[last] gt 0.54) + 32 * (v(code5)[last] gt 0.54)
print done_us offset_mv vref_mv code glitch_mv
.endc
.end
