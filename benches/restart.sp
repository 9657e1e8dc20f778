hokan_analog restart from a supply ramp of ramp_us with VDDD up and a trim code held from before
* After DONE the logic holds its code through a loss of VDD, so the analog part must start
* from zero with any code on the trim DAC and the calibration controls low. CI runs the
* 10 us ramp with 10 pF; `make restart` runs the 1 ms ramp and 100 pF.
.include macro.inc
.param code=32
.param ramp_us=10
.param cload=10p
.param tstop={ramp_us * 1u + 110u}
.csparam ramp_us={ramp_us}

* SUPPLIES
VVDD VDDSRC 0 PWL(0 0 1u 0 {1u + ramp_us * 1u} {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10

* HELD CODE THROUGH KIT BUFFERS
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit4={floor(code / 16) - 2 * floor(code / 32)}
.param bit5={floor(code / 32) - 2 * floor(code / 64)}
VC0 CS0 0 {vddd * bit0}
VC1 CS1 0 {vddd * bit1}
VC2 CS2 0 {vddd * bit2}
VC3 CS3 0 {vddd * bit3}
VC4 CS4 0 {vddd * bit4}
VC5 CS5 0 {vddd * bit5}
RC0 CS0 CI0 1k
RC1 CS1 CI1 1k
RC2 CS2 CI2 1k
RC3 CS3 CI3 1k
RC4 CS4 CI4 1k
RC5 CS5 CI5 1k
XB0 CODE0 CI0 VDDD 0 sg13g2_buf_1
XB1 CODE1 CI1 VDDD 0 sg13g2_buf_1
XB2 CODE2 CI2 VDDD 0 sg13g2_buf_1
XB3 CODE3 CI3 VDDD 0 sg13g2_buf_1
XB4 CODE4 CI4 VDDD 0 sg13g2_buf_1
XB5 CODE5 CI5 VDDD 0 sg13g2_buf_1

* CONTROLS LOW
XTIELO0 HOLD VDDD 0 sg13g2_tielo
XTIELO1 SHORT VDDD 0 sg13g2_tielo
XTIELO2 PRESET VDDD 0 sg13g2_tielo
XTIELO3 LCLK VDDD 0 sg13g2_tielo

XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 {cload}

.tran {max(100n, tstop / 5000)} {tstop}

.control
save v(vref) v(vddsrc)
run
let window_start = time[length(time) - 1] - 10u
meas tran vref_v avg v(vref) from=$&window_start
print vref_v

* READY FROM VDD AT 3.0 V
* VREF is averaged over the last 10 us. Ready is the last sample outside 1 mV of that,
* and a run that ends outside the band has not settled and prints no figure. VVDD's
* ramp passes 3.0 V at vdd_ok_at, at its end when vdd is 3.0 V. On a slow ramp to 3.6 V
* VREF can settle before that, which counts as zero.
let vdd_ok_at = 1u + ramp_us * 1u * 3.0 / vecmax(v(vddsrc))
let outside = abs(v(vref) - vref_v) gt 1m
if outside[length(outside) - 1] eq 0
  let ready_us = (vecmax(time * outside) - vdd_ok_at) * 1e6
  if ready_us lt 0
    let ready_us = 0
  end
  print ready_us
end
.endc
.end
