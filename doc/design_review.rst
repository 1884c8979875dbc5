Design review: cases that held for the plan
===========================================

Cases from a second reading of the plan and the specification that were found to hold, each
with what the design now does about it and where it is checked. docs/review.md carries the
current result of each.

R1. Duty error judged only at 50%
   Calibration nulls the duty error at 50%, but the Ron imbalance term goes as D(1-D) and the
   dead-time term as (2D-1): at 10% or 90% they come back and can add. The cal bench now holds
   the trim after DONE and takes duty error at 50%, 10% and 90%, printing the largest magnitude
   as duty_err_pct (benches/cal.sp). The same rule is written into the model_cal bench's
   description on the pending list, which is not built yet.

R2. No net for the n-stack's fallback bias
   The plan's fallback of the n-side fixed bias to max(VIO, VDDH/3) had no port to reach the
   n-switch, whose MN2 gate sat on the VIO pin. bsd_bias now outputs VNB = max(VIO, VDDH/3)
   and bsd_nswitch takes it for MN2's gate and for g3's on-bias and return; VIO feeds only the
   buffer (docs/ports.md). The startup bench drops VIO for 10 us with VDDH up.

R3. Missing-PWM check sampling PWM at its own edges
   During calibration PWM and CLK move together, so sampling PWM on CLK sees the same level
   every period. bsd_cal counts PWM activity with a toggle flop clocked by PWM, synchronises it
   into CLK and judges it over each whole bit wait. tb/bsd_cal_tb.sv runs PWM 0.5 ns late,
   0.5 ns early and jittering by +-1 ns around CLK's edges, and with PWM stopped.

R4. Sensor current, input capacitance, pole and ripple in conflict
   With the idle budget's divider resistance, a 10 pF comparator load makes one dominant pole
   whose ripple extreme falls on the strobe. bsd_duty puts 1.5 pF at each comparator input and
   sizes the dividers (166 kohm source resistance) and both RC sections together; the
   comparator's differential kickback is measured (comp bench, kick_diff_mv). The slow pole is
   still under the plan's 150 kHz (docs/failures.md), and the SAR's per-bit waits follow the
   filter's settling at sf_cold.
