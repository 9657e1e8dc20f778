hokan_analog start-up from a supply ramp of ramp_us, trim held at 32
.include macro.inc
VVDD VDDSRC 0 PWL(0 0 1u 0 {1u + ramp_us * 1u} {vdd})
RVDD VDDSRC VDD 10
VVDDD VDDDSRC 0 {vddd}
RVDDD VDDDSRC VDDD 10
.include mid_code.inc
XDUT VDD VDDD 0 VREF LCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HOLD SHORT PRESET CMP POKL hokan_analog
CLOAD VREF 0 10p

.param tstop={(ramp_us + 21) * 1u}
.tran {tstop / 5000} {tstop}
.meas tran vref_v find v(vref) at={tstop}
* A POKL that never rises fails this measure and so the run.
.meas tran pokl_at when v(pokl)={vddd / 2} rise=1

.control
save v(vref) v(vdd) v(vddd) v(pokl) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.vcore) v(xdut.q6e) v(xdut.q6c)
run

* LOWEST VDD WITH POKL HIGH
* Every point of the run counts, so a pulse of POKL early in the ramp sets the figure.
let pokl_high = v(pokl) gt v(vddd) / 2
if mean(pokl_high) gt 0
  let pokl_vdd_v = vecmin(v(vdd) * pokl_high + vecmax(v(vdd)) * (1 - pokl_high))
  print pokl_vdd_v
end

* HIGHEST VCE
let vce1 = vecmax(v(xdut.c1) - v(xdut.e1))
let vce2 = vecmax(v(xdut.c2) - v(xdut.e2))
let vce6 = vecmax(v(xdut.q6c) - v(xdut.q6e))
let vce_max_v = vecmax(vce1) 
if vce2 gt vce_max_v
  let vce_max_v = vce2
end
if vce6 gt vce_max_v
  let vce_max_v = vce6
end
print vce_max_v
.endc
.end
