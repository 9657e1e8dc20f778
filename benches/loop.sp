hokan_analog main loop and trim DAC reference loop, each broken by a probe, trim held at 32
.include macro.inc
* The blocks are wired as in hokan_analog, with its wire loads, and the trim DAC as
* its two cells. VPROBE sits between the OTA's gate output (with its hold capacitor)
* and the follower gate, VPROBE_DAC between RT and the reference amplifier's input.
* Both inputs are MOS gates, far higher in impedance than the nodes that drive them
* near crossover, so voltage injection alone gives each loop gain. The loops are
* measured one at a time with the other probe's AC level at zero.

* SUPPLIES
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc

* BLOCKS
XCORE VCORE VREF VB C1 C2 C2 INN TAIL D1 D2 Q6C E1 E2 X Q6E 0 core
XOTA VDD C1 C2 INN D1 D2 TAIL OUT GATEO VLREF HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB IB_OTA 0 ota
XBANK VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB PRESETH PRESETHB D1 D2 RT PG GA 0 dacbank
XAMP VDD VREF FB PG GA IB_OTA 0 dacamp
XFOL VDD GATEF VREF VLREF Q6C VCORE IB_FOL 0 follower
XSTART VDD VCORE VREF D1 IB_OTA IB_FOL IB_ISO POK 0 startup
XISO VDD VREF VCORE IB_ISO 0 iso
XLATCH VDD VDDD LCLK OUT VLREF POK CMP POKL 0 latch
.param cload=10p
CLOAD VREF 0 {cload}
.nodeset v(vref)=1.23 v(gatef)=2.21 v(gateo)=2.21 v(vcore)=1.38 v(c1)=1.17 v(c2)=1.17 v(vb)=1.04
+ v(e1)=0.48 v(e2)=0.39 v(x)=0.37 v(d1)=0.75 v(d2)=0.75

* PROBES
VPROBE GATEF GATEO DC 0 AC 1
VPROBE_DAC FB RT DC 0 AC 0

* WIRE LOADS AS IN HOKAN_ANALOG
* The gate's load goes on the OTA side of the probe, with the hold capacitor.
CW_VREF VREF 0 30f
CW_C1 C1 0 15f
CW_C2 C2 0 20f
CW_INN INN 0 10f
CW_D1 D1 0 10f
CW_D2 D2 0 10f
CW_TAIL TAIL 0 5f
CW_OUT OUT 0 20f
CW_GATE GATEO 0 15f
CW_VLREF VLREF 0 20f
CW_VCORE VCORE 0 20f
CW_Q6C Q6C 0 15f

.control
op
print v(vref) v(gatef) v(rt)

* main loop
ac dec 20 1 100meg
let loop = -v(gateo) / v(gatef)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf_hz when mag=0 fall=1
meas ac phase_ugf find phase at=ugf_hz
let pm_main_deg = 180 + phase_ugf
let dc_gain_db = mag[0]
let dc_sign = 2 * (real(loop[0]) gt 0) - 1

* trim DAC reference loop
alter @vprobe[acmag] = 0
alter @vprobe_dac[acmag] = 1
ac dec 20 1 1g
let loop_dac = -v(rt) / v(fb)
let mag_dac = db(loop_dac)
let phase_dac = 180 / pi * cph(loop_dac)
meas ac ugf_dac_hz when mag_dac=0 fall=1
meas ac phase_ugf_dac find phase_dac at=ugf_dac_hz
let pm_dac_deg = 180 + phase_ugf_dac
let dc_sign_dac = 2 * (real(loop_dac[0]) gt 0) - 1

let pm_deg = ac1.pm_main_deg
if pm_dac_deg lt ac1.pm_main_deg
  let pm_deg = pm_dac_deg
end
let pm_main_deg = ac1.pm_main_deg
let ugf_hz = ac1.ugf_hz
let dc_gain_db = ac1.dc_gain_db
let dc_sign = ac1.dc_sign
let cload_pf = 1e12 * @cload[capacitance]
print cload_pf pm_deg pm_main_deg pm_dac_deg ugf_hz dc_gain_db dc_sign ugf_dac_hz dc_sign_dac
.endc
.end
