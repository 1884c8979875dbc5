BedsideStackDriver startup: supplies up in either order, VIO dropped, swing after start
* board as in board.inc, supplies ramped
* vddh: up 2-4 us after VIO; down 21-23 us, VIO absent; up first 24-26 us
vsup_vddh vddh_reg 0 pwl(0 0 2u 0 4u {vddh} 21u {vddh} 23u 0 24u 0 26u {vddh})
rsup_vddh vddh_reg vddh 0.2
cdec_vddh vddh_esr 0 1u
resr_vddh vddh vddh_esr 10m
* vio: up 0.5-1.5 us; down 7-7.5 us, back 17.5-18 us; down 20-20.5 us; up 27-28 us
vsup_vio vio_reg 0 pwl(0 0 0.5u 0 1.5u {vio} 7u {vio} 7.5u 0 17.5u 0 18u {vio} 20u {vio} 20.5u 0 27u 0 28u {vio})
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
* three bursts of 10 MHz PWM in series (each source is 0 outside its burst)
* PWM low between bursts: n-switch on
vpwm1 pwm_a 0 pulse(0 {vdd} 4.5u 0.5n 0.5n 49.5n 100n 15)    $ 4.5-6 us, 15 periods
vpwm2 pwm_b pwm_a pulse(0 {vdd} 18.5u 0.5n 0.5n 49.5n 100n 10)    $ 18.5-19.5 us, after VIO back
vpwm3 pwm_src pwm_b pulse(0 {vdd} 29u 0.5n 0.5n 49.5n 100n 10)    $ 29-30 us, after VDDH first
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
tran 0.5n 30.5u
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
meas tran swing2_max max v(out) from=19u to=19.5u
meas tran swing2_min min v(out) from=19u to=19.5u
meas tran swing3_max max v(out) from=29.5u to=30u
meas tran swing3_min min v(out) from=29.5u to=30u
.endc
.end
