hokan power-up from a 10 us supply ramp, calibration and settling
.param ramp_us=10
.include powerup.inc
.end
