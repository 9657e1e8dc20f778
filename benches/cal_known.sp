hokan calibration with a known offset in series with the OTA input
.include macro.inc
* The blocks are wired as in hokan_analog and hokan, with VKNOWN between the core's
* C2 node and the pair's INP gate. The code lines reach the trim DAC through kit
* multiplexers, so that the step can be measured before the SAR takes over.

* The HBT array stops this run at the clock edges with 'timestep too small' under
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

* FORCED CODE
* Bits 1 to 4 follow A and bit 5 its complement, so A high forces code 31 and A low
* 33. The SAR takes the code lines at 11.75 us, while it still waits for the loop to
* settle, so the forced codes cost no extra time. A second operating point cannot
* be used, because the co-simulation runs only once in one ngspice process.
VFORCE FORCESRC 0 PWL(0 {vddd} 11.75u {vddd} 11.755u 0)
RFORCE FORCESRC FORCEIN 1k
XFORCEBUF FORCE FORCEIN VDDD 0 sg13g2_buf_1
VA ASRC 0 PWL(0 {vddd} 0.75u {vddd} 0.755u 0)
RA ASRC AIN 1k
XBUFA A AIN VDDD 0 sg13g2_buf_1
XTIEHI F0 VDDD 0 sg13g2_tiehi
XFBUF1 F1 A VDDD 0 sg13g2_buf_1
XFBUF2 F2 A VDDD 0 sg13g2_buf_1
XFBUF3 F3 A VDDD 0 sg13g2_buf_1
XFBUF4 F4 A VDDD 0 sg13g2_buf_1
XFINV5 F5 A VDDD 0 sg13g2_inv_1
XMUX0 CODE0 SAR0 F0 FORCE VDDD 0 sg13g2_mux2_1
XMUX1 CODE1 SAR1 F1 FORCE VDDD 0 sg13g2_mux2_1
XMUX2 CODE2 SAR2 F2 FORCE VDDD 0 sg13g2_mux2_1
XMUX3 CODE3 SAR3 F3 FORCE VDDD 0 sg13g2_mux2_1
XMUX4 CODE4 SAR4 F4 FORCE VDDD 0 sg13g2_mux2_1
XMUX5 CODE5 SAR5 F5 FORCE VDDD 0 sg13g2_mux2_1

* BLOCKS
XCORE VCORE VREF VB C1 C2 INP INN TAIL D1 D2 Q6C E1 E2 X Q6E 0 core
VKNOWN INP C2 DC {vk_mv * 1m}
XOTA VDD C1 C2 INN D1 D2 TAIL OUT GATE VLREF HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB IB_OTA 0 ota
XDAC VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 IB_OTA 0 trimdac
XFOL VDD GATE VREF VLREF Q6C VCORE IB_FOL 0 follower
XSTART VDD VCORE VREF D1 IB_OTA IB_FOL IB_ISO POK 0 startup
XISO VDD VREF VCORE IB_ISO 0 iso
XLATCH VDD VDDD LCLK OUT VLREF POK CMP POKL 0 latch
XSAR VDDD 0 CLK RST_N POKL CMP SAR0 SAR1 SAR2 SAR3 SAR4 SAR5 HOLD SHORT PRESET LATCH_EN LCLK DONE sar_logic
CLOAD VREF 0 10p

* WIRE LOADS AS IN HOKAN_ANALOG
CW_VREF VREF 0 30f
CW_C1 C1 0 15f
CW_C2 C2 0 20f
CW_INN INN 0 10f
CW_D1 D1 0 10f
CW_D2 D2 0 10f
CW_TAIL TAIL 0 5f
CW_OUT OUT 0 20f
CW_GATE GATE 0 15f
CW_VLREF VLREF 0 20f
CW_VCORE VCORE 0 20f
CW_Q6C Q6C 0 15f

* The offset that a trial sees at code n is V(C1) - V(C2) in the closed loop at that
* code, the known source included, plus half a step from the trim DAC's rounding unit.
* The SAR must end on the highest code whose offset is still above minus half a step,
* which the step and the offset at 33 predict. The code is read just after DONE, so a
* run without DONE has no code and fails.
.control
save v(c1) v(c2) v(done) v(sar0) v(sar1) v(sar2) v(sar3) v(sar4) v(sar5) v(lclk) v(cmp)
tran 100n 37.5u
wrdata latch.txt v(lclk) v(cmp)
let difference = v(c2) - v(c1)
meas tran below avg difference from=0 to=0.5u
meas tran above avg difference from=10.75u to=11.75u
let offset31_mv = -1000 * below
let offset33_mv = -1000 * above
let step_mv = (offset31_mv - offset33_mv) / 2
let predicted = 32 + ceil(offset33_mv / step_mv + 0.5)

meas tran done_at when v(done)=0.54 rise=1
let done_us = 1e6 * done_at
let read_at = done_at + 0.3u
meas tran bit0 find v(sar0) at=$&read_at
meas tran bit1 find v(sar1) at=$&read_at
meas tran bit2 find v(sar2) at=$&read_at
meas tran bit3 find v(sar3) at=$&read_at
meas tran bit4 find v(sar4) at=$&read_at
meas tran bit5 find v(sar5) at=$&read_at
let code = (bit0 gt 0.54) + 2 * (bit1 gt 0.54) + 4 * (bit2 gt 0.54) + 8 * (bit3 gt 0.54) + 16 * (bit4 gt 0.54) + 32 * (bit5 gt 0.54)
let code_error = abs(code - predicted)
print done_us step_mv offset33_mv code predicted code_error
.endc
.end
