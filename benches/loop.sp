hokan_analog main loop broken at the follower gate, trim held at 32
.include macro.inc
* The blocks are wired as in hokan_analog. A voltage probe sits between the OTA's
* gate output (with its hold capacitor) and the follower gate. The follower gate is a
* MOS gate, far higher in impedance than the OTA's output near crossover, so voltage
* injection alone gives the loop gain there.
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XCORE VCORE VREF VB C1 C2 C2 INN TAIL D1 D2 Q6C E1 E2 X Q6E 0 core
XOTA VDD C1 C2 INN D1 D2 TAIL OUT GATEO VLREF HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB IB_OTA 0 ota
XDAC VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 0 trimdac
XFOL VDD GATEF VREF VLREF Q6C VCORE IB_FOL 0 follower
XSTART VDD VCORE VREF D1 IB_OTA IB_FOL IB_ISO POK 0 startup
XISO VDD VREF VCORE IB_ISO 0 iso
XLATCH VDD VDDD LCLK OUT VLREF POK CMP POKL 0 latch
VPROBE GATEF GATEO DC 0 AC 1
CLOAD VREF 0 10p
.nodeset v(vref)=1.23 v(gatef)=2.21 v(gateo)=2.21

.control
op
print v(vref) v(gatef)
ac dec 20 1 100meg
let loop = -v(gateo) / v(gatef)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf_hz when mag=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm_deg = 180 + phase_ugf
let dc_gain_db = mag[0]
let dc_sign = 2 * (real(loop[0]) gt 0) - 1
print pm_deg ugf_hz dc_gain_db dc_sign
.endc
.end
