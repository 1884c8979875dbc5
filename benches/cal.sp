BedsideStackDriver cal: calibration from reset, then duty error at 50, 10 and 90%
.param tskew=0                        $ PWM in phase with CLK
.include $ROOT/benches/cal.inc
.end
