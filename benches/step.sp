hokan_analog trim step referred to the OTA input, closed loop at codes 31 and 33
.include macro.inc
* HOLD, SHORT, PRESET and the latch clock are tied low, so the loop is closed as in
* normal operation. The macro powers up from a 10 us ramp at code 31, settles, and
* moves to code 33 at 80 us. An operating point of the settled macro solved from its
* node voltages failed at ss_cold with gmin at 1e-12, so the deck stays in one transient.

* SUPPLIES
VVDD VDDSRC 0 PWL(0 0 2u 0 12u {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10

* CODE
* Bits 1 to 4 follow A and bit 5 its complement, so A high gives code 31 and A low 33.
VA ASRC 0 PWL(0 {vddd} 80u {vddd} 80.005u 0)
RA ASRC AIN 1k
XBUFA A AIN VDDD 0 sg13g2_buf_1
XTIEHI0 CODE0 VDDD 0 sg13g2_tiehi
XBUF1 CODE1 A VDDD 0 sg13g2_buf_1
XBUF2 CODE2 A VDDD 0 sg13g2_buf_1
XBUF3 CODE3 A VDDD 0 sg13g2_buf_1
XBUF4 CODE4 A VDDD 0 sg13g2_buf_1
XINV5 CODE5 A VDDD 0 sg13g2_inv_1
XTIELO0 HOLD VDDD 0 sg13g2_tielo
XTIELO1 SHORT VDDD 0 sg13g2_tielo
XTIELO2 PRESET VDDD 0 sg13g2_tielo
XTIELO3 LCLK VDDD 0 sg13g2_tielo

* MACRO
XA VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p
.control
save v(xa.c1) v(xa.c2)
tran 100n 110u
meas tran low avg v(xa.c2) from=75u to=80u
meas tran low_ref avg v(xa.c1) from=75u to=80u
meas tran high avg v(xa.c2) from=105u to=110u
meas tran high_ref avg v(xa.c1) from=105u to=110u
let step_mv = 500 * ((high - high_ref) - (low - low_ref))
print step_mv
.endc
.end
