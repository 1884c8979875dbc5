BedsideStackDriver startup: supplies up in either order, VIO dropped, swing after start
* board as in board.inc, supplies ramped
* run 1 below; run 2 (cold start, VDDH first) alters these sources in the control block
* vddh: up 2-4 us after VIO; down 32.5-34.5 us, VIO absent; up first 35.5-37.5 us
vsup_vddh vddh_reg 0 pwl(0 0 2u 0 4u {vddh} 32.5u {vddh} 34.5u 0 35.5u 0 37.5u {vddh})
rsup_vddh vddh_reg vddh 0.2
cdec_vddh vddh_esr 0 1u
resr_vddh vddh vddh_esr 10m
* vio: up 0.5-1.5 us; away 10 us with PWM low (down 6.5-7, back 17-17.5 us) and 10 us with PWM
* high (down 18.5-19, back 29-29.5 us); down 31.5-32 us; up 38.5-39.5 us
vsup_vio vio_reg 0 pwl(0 0 0.5u 0 1.5u {vio} 6.5u {vio} 7u 0 17u 0 17.5u {vio} 18.5u {vio} 19u 0
+ 29u 0 29.5u {vio} 31.5u {vio} 32u 0 38.5u 0 39.5u {vio})
rsup_vio vio_reg vio 0.2
cdec_vio vio_esr 0 1u
resr_vio vio vio_esr 10m
vsup_vdd vdd_reg 0 pwl(0 0 0.5u {vdd})    $ up 0-0.5 us, the first
rsup_vdd vdd_reg vdd 0.2
cdec_vdd vdd_esr 0 1u
resr_vdd vdd vdd_esr 10m
vm_vddh vddh vddh_ip 0                $ current into the VDDH pin
* specification load
rload out lmid 100
cload lmid 0 10n
cpin out 0 20p
.include $ROOT/cells/bsd_core.spice
* three bursts of 10 MHz PWM and one hold high, in series (each source is 0 outside its own time)
* PWM low between bursts (n-switch on) but for the hold high over the second VIO drop (p-switch on)
vpwm1 pwm_a 0 pulse(0 {vdd} 4.5u 0.5n 0.5n 49.5n 100n 15)    $ 4.5-6 us, 15 periods
vpwmh pwm_b pwm_a pwl(0 0 18u 0 18.0005u {vdd} 29.95u {vdd} 29.9505u 0)    $ high 18-29.95 us
vpwm2 pwm_c pwm_b pulse(0 {vdd} 30u 0.5n 0.5n 49.5n 100n 10)    $ 30-31 us, after VIO back
vpwm3 pwm_src pwm_c pulse(0 {vdd} 40.5u 0.5n 0.5n 49.5n 100n 10)    $ 40.5-41.5 us, after VDDH first
rpwm pwm_src pwm 100
vrst rst_n 0 0                        $ held in reset, CLK static
* the logic in reset: its outputs tied at their reset levels (trim 0, TH 0, no strobe)
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh_ip vio vdd 0 bsd_core
.control
* every node and the device list for tools/stress.py --peak-only, whole run
set filetype=binary
listing e > devices.txt
* Workaround: with a 1 ns largest step the solver stopped ('timestep too small') as stage b's
* trip inverter of the level shifter began to switch; 0.5 ns, as the cal bench (doc/simulation.md).
tran 0.5n 42u
write stress.raw all
* swing_pct: first burst, 5.5-6 us
meas tran omax max v(out) from=5.5u to=6u
meas tran omin min v(out) from=5.5u to=6u
meas tran hmean avg v(vddh) from=5.5u to=6u
let swing_pct = 100 * (omax - omin) / hmean
print swing_pct
* peak_vddh_ma: largest current into the VDDH pin, on-chip decoupling charge included
meas tran imax max i(vm_vddh)
meas tran imin min i(vm_vddh)
let peak_vddh_ma = 1e3 * abs(imax)
if abs(imin) gt abs(imax)
  let peak_vddh_ma = 1e3 * abs(imin)
end
print peak_vddh_ma
* second and third bursts
meas tran swing2_max max v(out) from=30.5u to=31u
meas tran swing2_min min v(out) from=30.5u to=31u
meas tran swing3_max max v(out) from=41u to=41.5u
meas tran swing3_min min v(out) from=41u to=41.5u
* run 2, cold start with VDDH first: every node from 0 V; VDD 0-0.5 us, VDDH 2-4 us, VIO
* 9-10 us; PWM held low; the same netlist, its sources altered
meas tran vddh_set find v(vddh_reg) at=42u
meas tran vio_set find v(vio_reg) at=42u
alter @vsup_vddh[pwl] = [ 0 0 2u 0 4u $&vddh_set ]
alter @vsup_vio[pwl] = [ 0 0 9u 0 10u $&vio_set ]
alter @vpwm1[pulse] = [ 0 0 4.5u 0.5n 0.5n 49.5n 100n 15 ]
alter @vpwmh[pwl] = [ 0 0 1u 0 ]
tran 0.5n 14u
write stress_cold.raw all
* cold_out_max_v: OUT's highest before VIO is up (p-switch off from the start: near 0 V)
meas tran cold_out_max_v max v(out) from=2u to=9u
meas tran cold_out_end find v(out) at=14u
print cold_out_max_v
.endc
.end
