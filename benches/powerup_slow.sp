hokan power-up from a 1 ms supply ramp, calibration and settling
* POK waits for VDD to be good, so the macro calibrates once, near full supply.
.param ramp_us=1000
.include powerup.inc
.end
