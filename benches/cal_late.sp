BedsideStackDriver cal_late: the cal bench with PWM 10 ns behind CLK during the search
.param tskew=10n                      $ PWM behind CLK: a realistic skew at the integrator
.include $ROOT/benches/cal.inc
.end
