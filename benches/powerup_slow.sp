hokan power-up from a 1 ms supply ramp, calibration and settling
* POK waits for VDD to be good, so the macro calibrates once, near full supply. The
* clock starts when the ramp passes 2.7 V, below the VDD-good window (2.75 to 2.95 V)
* at every corner, because a clock through the whole millisecond costs half an hour of
* CPU. POK over the whole ramp is printed by the startup bench (pok_vdd_v).
.param ramp_us=1000 clock_us={2 + ramp_us * 2.7 / vdd}
.include powerup.inc
.end
