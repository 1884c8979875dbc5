// Self-checking bench of bsd_cal (Icarus). The driver and its sensor are replaced by one line:
// the comparator says dec = 1 while the trial's delay, in trim steps above code -16 (plus half a
// step while th is on), is short of the null x_null. Each case releases reset, waits for done
// and checks the final code against the code nearest to the null, err against the case, and that
// no output is unknown after reset. PWM runs at the carrier in phase with clk, leading or
// lagging it by a fixed skew or jittering around both of its edges; one case stops PWM, one
// holds it low in reset and starts it at the release (the first case: nothing has cleared the
// logic yet, so an unknown toggle shows).
// Prints "failures = N" and "unknown_outputs = N"; exits non-zero on any failure.
`timescale 1ns / 1ps
module bsd_cal_tb;
  localparam real TCLK = 250.0;  // 4 MHz carrier

  logic clk = 0, rst_n = 0, pwm = 0, dec = 0;
  logic [4:0] trim;
  logic th, cmp_clk, done, err;
  int failures = 0, unknown = 0;

  bsd_cal dut (.*);

  always #(TCLK / 2) clk = ~clk;

  // PWM: 50% square wave in phase with clk, displaced by skew_ns, plus up to jitter_ns of
  // pseudo-random displacement on each edge (fixed seed). pwm_on = 0 holds it low.
  real skew_ns = 0.0, jitter_ns = 0.0;
  bit pwm_on = 1;
  int seed = 1;
  always @(clk) begin
    real d;
    d = skew_ns + jitter_ns * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0);
    seed = seed + 1;
    if (d < 0) d = 0.0;  // a lead is a skew just short of one period
    pwm <= #(d) (pwm_on ? clk : 1'b0);  // scheduled, so overlapping delays keep order
  end

  // The comparator: strobed on cmp_clk's rising edge, decision held.
  real x_null = 16.0;
  always @(posedge cmp_clk) begin
    real delay_steps;
    delay_steps = $itor($signed(trim)) + 16.0 + (th ? 0.5 : 0.0);
    #2 dec = (delay_steps < x_null);
  end

  task automatic run_case(input string name, input real xn, input real skew, input real jit,
                          input bit on, input int want_code, input bit want_err,
                          input bit from_release = 0);
    int t;
    x_null = xn; skew_ns = skew; jitter_ns = jit; pwm_on = on && !from_release;
    rst_n = 0;
    #(3 * TCLK);
    if (((^{trim, th, cmp_clk, done, err}) === 1'bx)) begin
      unknown++;
      $display("MISS %s: unknown output in reset", name);
    end
    if (trim !== 5'd0 || th !== 0 || cmp_clk !== 0 || done !== 0) begin
      failures++;
      $display("MISS %s: reset state trim=%0d th=%b cmp_clk=%b done=%b", name, trim, th, cmp_clk, done);
    end
    @(negedge clk) rst_n = 1;
    if (from_release) pwm_on = on;
    t = 0;
    while (!done && t < 400) begin
      @(posedge clk);
      t++;
      if (((^{trim, th, cmp_clk, done, err}) === 1'bx)) unknown++;
    end
    #1;
    if (!done) begin
      failures++;
      $display("MISS %s: no done after %0d clocks", name, t);
    end else if ($signed(trim) != want_code || err !== want_err || th !== 0) begin
      failures++;
      $display("MISS %s: trim=%0d err=%b th=%b, want trim=%0d err=%b", name, $signed(trim),
               err, th, want_code, want_err);
    end else begin
      $display("ok   %s: trim=%0d err=%b after %0d clocks (%0.2f us)", name, $signed(trim), err,
               t, t * TCLK / 1000.0);
    end
  endtask

  initial begin
    // x_null in steps above code -16; the nearest code is round(x_null) - 16.
    run_case("pwm from the release",    19.3, 0.3, 0.0, 1, 3, 0, 1);
    run_case("null at code 0",          16.0, 0.3, 0.0, 1, 0, 0);
    run_case("null at +3.3",            19.3, 0.3, 0.0, 1, 3, 0);
    run_case("null at +3.7",            19.7, 0.3, 0.0, 1, 4, 0);
    run_case("null at -5.4",            10.6, 0.3, 0.0, 1, -5, 0);
    run_case("null at -5.6",            10.4, 0.3, 0.0, 1, -6, 0);
    run_case("null at +14.8",           30.8, 0.3, 0.0, 1, 15, 0);
    run_case("null past the top rail",  40.0, 0.3, 0.0, 1, 15, 1);
    run_case("null past the bottom",    -5.0, 0.3, 0.0, 1, -15, 1);
    run_case("pwm lagging 0.5 ns",      17.2, 0.5, 0.0, 1, 1, 0);
    run_case("pwm leading 0.5 ns",      17.2, 249.5, 0.0, 1, 1, 0);
    run_case("pwm jitter +-1 ns at clk", 17.2, 250.0, 1.0, 1, 1, 0);
    run_case("pwm missing",             17.2, 0.0, 0.0, 0, 1, 1);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    if (failures != 0 || unknown != 0) $fatal(1, "bsd_cal_tb: %0d failures, %0d unknown", failures, unknown);
    $finish;
  end
endmodule
