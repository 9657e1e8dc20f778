hokan power-up from a 10 us supply ramp, calibration and settling
.param ramp_us=10 clock_us=0
.include powerup.inc
.end
