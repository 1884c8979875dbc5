# Ports of the blocks

Port order of each subcircuit as built. Where it differs from the plan's block table, the
reason follows.

| cell | ports | change from the plan |
|---|---|---|
| bsd_lshift | PWM T4 T3 T2 T1 T0 TH NIN PIN VDD VIO VDDH VMID VCAS VSS | none; the upper latch's middle static pull-downs (XSA2, XSB2) take 0.45 VDDH from an internal divider, so that with VIO absent and VDDH up they hold (VNB at VDDH/3 left XSB2 VDDH/2 drain-source; doc/failures.md) |
| bsd_nswitch | OUT NIN VIO VSS VNB | VNB added: MN2's gate and g3's on-bias and return take the n-side fixed bias from bsd_bias, max(VIO, VDDH/3), so that the stack stays biased with VIO absent (D4); VIO still feeds the buffer |
| bsd_pswitch | OUT PIN VDDH VMID VSS | VSS added: the substrate ties inside (buffer NMOS bodies, M4P's body, resistor bodies) and C2's return go to the chip's ground through a port, never the global node 0, so that a package can sit between the chip's ground and the board's |
| bsd_bias | VDDH VIO VSS VMID VCAS VNB VMS | VNB added (above); VMS, the VMID loop's sense input (a gate), joined to VMID in bsd_core, so that the bias_loop bench can break the loop there |
| bsd_duty | OUT VDDH VSS RST_N SENSE REF VDD VIO | RST becomes RST_N, core-level and active low like the top's reset; VDD and VIO added for its own core-to-VIO up-shifter, which drives the SENSE-to-REF tie switch at about 1.3 V |
| bsd_comp | INP INN CLK DEC VDD VIO VSS | none |
| bsd_core | OUT PWM RST_N T4 T3 T2 T1 T0 TH CMPCLK DEC VDDH VIO VDD VSS | new level: the six leaves, the VIO decoupling, 500 pF of VDDH-to-VSS decoupling beside the output stack (stage_package bench, doc/failures.md) and the wire loads between blocks, below the logic; benches that hold the logic in reset tie T4..T0, TH, CMPCLK at their reset levels (0) and run without d_cosim |
| bsd_top | OUT PWM CLK RST_N DONE ERR VDDH VIO VDD VSS | none; bsd_cal_x over bsd_core |
| bsd_cal (SystemVerilog) | clk rst_n pwm dec / trim[4:0] th cmp_clk done err | none; parameters WAIT_B4..WAIT_B0 (carrier periods each bit waits) |
| bsd_cal_x (rtl/bsd_cal.spice) | CLK RST_N PWM DEC T4 T3 T2 T1 T0 TH CMPCLK DONE ERR VDD VSS | the logic's view for ngspice: d_cosim with input bridges at VDD/2 and each output through one core inverter |

Levels: PWM, CLK, RST_N, T4..T0, TH, CMPCLK, DEC, DONE, ERR swing 0 to VDD. NIN swings 0 to VIO
(high: n-switch on). PIN swings VMID to VDDH (low: p-switch on). PWM high gives OUT high.
A PWM high pulse shorter than the level shifter's rising-edge delay (about 17 ns at tt, stage a's
starved ramp) does not reach OUT: at 4 MHz a duty under about 7% is lost (seen in a scratch
stress run at 10 MHz, 10% duty, where OUT never rose; short low pulses and the other corners not
run; signoff/pending, min-pulse-width).

## Calibration interface

- PWM runs as a 50% square wave in phase with CLK from RST_N's rise at the latest; it may start
  earlier, or be held low until the rise. The search's first bit waits 30 carrier periods
  (7.5 us) for the duty sensor to fill from its reset state: with PWM held low before the
  release the SENSE chain starts empty, and a scratch duty run at ss_hot, the slowest sensor
  (PWM from the release, no .ic), came within a quarter trim step after 6.75 us; the load's own
  fill (100 ohm, 10 nF, empty after an idle low) lies behind it. The cal and cal_late benches
  start PWM at the release with the sensor and the load from their reset state: at sf_cold
  (run C3) DONE 23.25 us after the release, trim +3 and the windows within 0.002 points of the
  filled start of run CI5 (doc/benches.md, cal); not run at the other corners.
- The supplies have been up for at least the settling time of the bias rails before RST_N rises:
  8 us after VDDH reaches its level. Shown at tt by one run from zero supplies (powerup bench,
  `make powerup`, run P2 on the design of commit 15e3728, schematic, with PWM running from VDD's
  ramp and the first bit's former 16-period wait): reset released 8 us after VDDH was up, DONE
  19.75 us after it, trim +2 and e50 +0.067%, against +2 and +0.072% in the cal bench's filled
  start (run CI2). Run P1 on the design of commit dc9b048 gave +2 and +0.074%. With the
  30-period first wait (run P3, tt): DONE 23.25 us after the release, trim +2, ERR 0, e50
  +0.070%. Not run at the other corners. The start-up figures hold for VDDH ramped over 2 us or
  longer, before or after VIO, from supplies with 0.2 ohm in series and 1 uF at each pin (the
  benches' board, doc/benches.md; startup bench; with VDDH first the p-switch is held off until
  VIO comes and OUT stays within 21 mV of ground, README, start-up row); from a stiffer supply, a
  2 us VDDH ramp with VIO absent takes a bsd_bias device over 3.9 V at sf_cold. With all three
  supplies ramped together in 100 ns (scratch run FR3 on commit d1be6e3, the five corners, PWM
  low, reset held, board and load of the benches, the n-switch extracted and every other block
  schematic) no sg13_hv device exceeds 3.9 V behind that supply (3.15-3.76 V), and from a stiffer
  one devices exceed 3.9 V at sf_cold and ff_cold; OUT pulses to 2.07-5.27 V for 6-115 ns while
  VDD is still at 0.55-0.81 V: the core logic, not yet valid, writes the VIO latch, and at ss_hot
  and fs_hot NIN is partly on (1.3-1.9 V) at the same time. VDD up before VDDH and VIO keeps OUT
  low; when the three ramp together, OUT can follow VDDH with PWM held low for as long as VDD is
  below its valid level, and for ramps slower than 100 ns that is longer than the pulses given.
  Neither the stiffer supply nor any other ramp is among the project's runs.
- During the search (RST_N high until DONE) PWM stays a 50% square wave in phase with CLK: the
  comparator strobes on CLK's rising edge; the sensor's notch at the carrier makes the strobe's
  phase matter little (0.0003-0.0012% duty a ns, doc/bsd_duty.md). Tolerance: PWM within
  10 ns of CLK. With PWM 10 ns behind CLK during the search (cal_late bench, scratch signoff sim
  run at tt on the design of commit 4f8d752, schematic) the trim is the same (+2), DONE at
  19.75 us, e50/e10/e90 +0.062/-0.311/+0.456% against +0.064/-0.311/+0.456% in phase (cal
  bench, run CI3, same design); not run at the other corners. By hand calculation a quarter period of skew costs up to 0.125%
  duty.
- After DONE the trim is held until the next reset; PWM may take any duty.
