trim DAC alone, step at the major carry from code 31 to 32
* The outputs sit at the first-stage load level and carry the DAC's currents to ground
* through VD1 and VD2. A set bit sends its current into D1, so I(VD1) counts the code.

* SUPPLIES
VVDD VDDSRC 0 {vdd}
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
VREFSRC REFSRC 0 1.23
RREFSRC REFSRC VREF 1k

* CODE THROUGH KIT CELLS
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0
VB5 B5 0 0
XBUF0 CODE0 B0 VDDD 0 sg13g2_buf_1
XBUF1 CODE1 B1 VDDD 0 sg13g2_buf_1
XBUF2 CODE2 B2 VDDD 0 sg13g2_buf_1
XBUF3 CODE3 B3 VDDD 0 sg13g2_buf_1
XBUF4 CODE4 B4 VDDD 0 sg13g2_buf_1
XBUF5 CODE5 B5 VDDD 0 sg13g2_buf_1
XTIEH HOLD VDDD 0 sg13g2_tielo
XTIES SHORT VDDD 0 sg13g2_tielo
XTIEP PRESET VDDD 0 sg13g2_tielo

* DAC AND ITS LOADS
* IB, the bias of the start-up pull on PG, is grounded: the pull is off once the
* reference amplifier runs.
XDAC VDD VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET HOLDH HOLDHB SHORTH SHORTHB
+ PRESETH PRESETHB D1 D2 0 0 trimdac
VD1 D1 0 0.7
VD2 D2 0 0.7

.control
op
let level = v(vdddsrc)
set high = "$&level"

* code 0
op
let i0 = i(vd1)

* code 31
alter vb0 $high
alter vb1 $high
alter vb2 $high
alter vb3 $high
alter vb4 $high
op
let i31 = i(vd1)

* code 63
alter vb5 $high
op
let i63 = i(vd1)

* code 32
alter vb0 0
alter vb1 0
alter vb2 0
alter vb3 0
alter vb4 0
op
let i32 = i(vd1)

* each op leaves its own plot, op2 to op5
let lsb = (op4.i63 - op2.i0) / 63
let lsb_na = 1e9 * lsb
let carry_err_lsb = (op5.i32 - op3.i31) / lsb - 1
print lsb_na carry_err_lsb
.endc
.end
