hokan power-up from a 1 ms supply ramp, calibration and settling
* VDDD, the clock and RST_N are up from the start of the ramp, so the SAR sees POK over
* the whole ramp and must calibrate once, near full supply.
.param ramp_us=1000 clock_us=0
.include powerup.inc
.end
