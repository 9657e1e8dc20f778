hokan power-up from a 1 ms supply ramp, calibration and settling
* POK waits for VDD to be good, so the macro calibrates once, near full supply. The
* clock starts at three quarters of the ramp, below the VDD-good window at every corner,
* because a clock through the whole millisecond costs half an hour of CPU. POK over the
* whole ramp is printed by the startup bench (pok_vdd_v).
.param ramp_us=1000 clock_us=750
.include powerup.inc
.end
