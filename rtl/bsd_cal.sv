// bsd_cal: start-up calibration of the rising-edge trim of BedsideStackDriver.
//
// A successive-approximation search over the 5-bit two's complement trim code (-16..+15),
// run in offset binary u = trim + 16. While rst_n is low the trim is 0, the comparator clock
// is stopped and the duty sensor holds SENSE at REF. After reset each bit is tried in turn
// (MSB first): the trial code is applied, the sensor is left the bit's wait (WAIT_B4..WAIT_B0
// carrier periods) to settle, the comparator is strobed on a rising edge of clk (cmp_clk
// rises one clock-to-output after clk), and its decision dec is read on the next rising edge.
//
//   dec = 1: SENSE > REF, the output's duty is above 50%, the rising edge is early:
//            keep the bit (a larger code delays the rising edge).
//   dec = 0: clear the bit.
//
// During the search th is 1, which adds half a trim step of delay to every trial, so each
// decision is taken half a step late. The search then ends on u_s with the null x* in
// (u_s + 0.5, u_s + 1.5], and the code nearest to the null is u_s + 1: the final code (D7,
// rounding instead of truncation). th is 0 after the search.
//
// err is raised with done when the search ran to a rail (every decision the same: the null
// lies outside the trim range) or when a bit wait saw no edge on pwm. PWM activity is taken
// from a toggle flop clocked by pwm itself, synchronised into clk and compared over the whole
// wait, so a pwm that moves in phase with clk, with either skew or with jitter, still counts.
//
// clk: 4 MHz carrier clock. All outputs are registered on clk (cmp_clk too).
`timescale 1ns / 1ps
module bsd_cal #(
    // Carrier periods each bit waits for the sensor to settle to a quarter of a trim step, at
    // the slowest sensor (ss_hot, bsd_duty's RC, notch and RC; doc/bsd_duty.md): the first
    // decision starts from the sensor's reset state (the SENSE chain empty if PWM starts at
    // the release: 6.75 us to a quarter step at ss_hot, and the load's own fill behind it),
    // each later trial moves the code by 8, 4, 2, 1 steps; one period more than the step alone
    // needs carries the last bit's quarter-step residue.
    parameter int WAIT_B4 = 30,
    parameter int WAIT_B3 = 17,
    parameter int WAIT_B2 = 15,
    parameter int WAIT_B1 = 12,
    parameter int WAIT_B0 = 9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pwm,
    input  logic       dec,
    output logic [4:0] trim,
    output logic       th,
    output logic       cmp_clk,
    output logic       done,
    output logic       err
);
  // wide enough for any bit's wait: each is below their sum
  localparam int WBITS = $clog2(WAIT_B4 + WAIT_B3 + WAIT_B2 + WAIT_B1 + WAIT_B0 + 1);

  typedef enum logic [1:0] {
    S_WAIT   = 2'd0,  // trial code applied, sensor settling
    S_DECIDE = 2'd1,  // comparator strobed on the last edge; read dec now
    S_DONE   = 2'd2
  } state_t;

  state_t           state;
  logic [4:0]       u;        // offset-binary code under test
  logic [2:0]       bit_i;    // bit under test, 4..0
  logic [WBITS-1:0] wait_cnt;
  logic             all_kept, all_cleared;
  logic             pwm_seen, pwm_missing;

  // PWM activity: a toggle flop on pwm, two synchronising flops and one edge detector on clk.
  // The toggle's clear is rst_n retimed on clk: set with it, released on the next clk edge.
  // Hazard: cleared by rst_n itself, the toggle was never cleared where PWM stays low in reset
  // and rst_n is low from the start (no edge for the flop): it stayed unknown and err rose.
  logic pwm_tog, tog_clr;
  logic [2:0] tog_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tog_clr <= 1'b1;
    else tog_clr <= 1'b0;

  always_ff @(posedge pwm or posedge tog_clr)
    if (tog_clr) pwm_tog <= 1'b0;
    else pwm_tog <= ~pwm_tog;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tog_sync <= 3'b000;
    else tog_sync <= {tog_sync[1:0], pwm_tog};

  wire pwm_edge = tog_sync[2] ^ tog_sync[1];

  // The wait of the bit that the search moves to.
  function automatic logic [WBITS-1:0] wait_of(input logic [2:0] b);
    case (b)
      3'd4: wait_of = WBITS'(WAIT_B4);
      3'd3: wait_of = WBITS'(WAIT_B3);
      3'd2: wait_of = WBITS'(WAIT_B2);
      3'd1: wait_of = WBITS'(WAIT_B1);
      default: wait_of = WBITS'(WAIT_B0);
    endcase
  endfunction

  // Final code: u_s + 1, held at the top of the range.
  wire [4:0] u_round = (u == 5'd31) ? 5'd31 : u + 5'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_WAIT;
      u           <= 5'b10000;        // trim 0, and the first trial (bit 4 set)
      bit_i       <= 3'd4;
      wait_cnt    <= WBITS'(WAIT_B4);
      cmp_clk     <= 1'b0;
      th          <= 1'b0;
      done        <= 1'b0;
      err         <= 1'b0;
      all_kept    <= 1'b1;
      all_cleared <= 1'b1;
      pwm_seen    <= 1'b0;
      pwm_missing <= 1'b0;
    end else begin
      case (state)
        S_WAIT: begin
          th <= 1'b1;
          if (pwm_edge) pwm_seen <= 1'b1;
          if (wait_cnt == 0) begin
            cmp_clk <= 1'b1;          // strobe: the comparator decides on this rising edge
            state   <= S_DECIDE;
          end else begin
            wait_cnt <= wait_cnt - 1'b1;
          end
        end
        S_DECIDE: begin
          cmp_clk <= 1'b0;
          if (!pwm_seen) pwm_missing <= 1'b1;
          pwm_seen <= 1'b0;
          if (dec) all_cleared <= 1'b0;
          else     all_kept    <= 1'b0;
          if (bit_i == 3'd0) begin
            state <= S_DONE;
            if (!dec) u[0] <= 1'b0;
          end else begin
            // keep or clear the bit under test, then try the next one
            u[bit_i]     <= dec;
            u[bit_i - 1] <= 1'b1;
            bit_i        <= bit_i - 1'b1;
            wait_cnt     <= wait_of(bit_i - 1'b1);
            state        <= S_WAIT;
          end
        end
        default: begin  // S_DONE: hold the code
          if (!done) begin
            u    <= u_round;
            th   <= 1'b0;
            done <= 1'b1;
            err  <= all_kept | all_cleared | pwm_missing;
          end
        end
      endcase
    end
  end

  // Two's complement trim from offset binary: invert the MSB.
  assign trim = {~u[4], u[3:0]};
endmodule
