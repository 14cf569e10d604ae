// sar_cal -- amplitude calibration SAR of the sintap VCO (architecture "sar_cal").
//
// Finds the lowest tail-DAC code whose tank swing passes the detector threshold.
//   DEC = 1 : amplitude ABOVE threshold (code passes)      -- project-wide polarity
//   DEC = 0 : amplitude below threshold (code fails)
// For b = 4..0 the SAR tries code = result | 2^b and keeps bit b where DEC = 0.
// result is then the highest failing code, and result + 1 (6-bit arithmetic) is the
// lowest passing code. FAIL (code parked at 16) when result + 1 = 32 (no code passes)
// or result + 1 <= 4 (no oscillation that low, R6). DONE rises with the final code,
// also when FAIL rises; both hold until EN falls.
//
// Reset: EN low resets the SAR asynchronously (code 16, DONE 0, FAIL 0). EN high is
// released through two flops (en_q1, en_q2), so every other flop leaves reset on the
// same clock edge (R7).
//
// Timing. Code changes on the rising CLK edge; the comparator decides on the falling
// edge; DEC sampled on a rising edge is the decision made on the falling edge before it.
// Edges are numbered n = 1, 2, ... from the first rising CLK edge after EN rises:
//
//   n = 1        en_q1 <= 1
//   n = 2        en_q2 <= 1: synchronised release (k = 0, k = n - 2 counts from here)
//   n = 2..12    code 16 held for W = 10 cycles (250 ns: start-up plus detector, R7)
//   n = 12       search starts: trial b=4, code 16 (unchanged)
//                  decided at falling edge 12.5 (12.5 ns settle), sampled at n = 13
//   n = 13       trial b=3, code r|8   decided 14.5 (37.5 ns settle), sampled n = 15
//   n = 15       trial b=2, code r|4   decided 16.5 (37.5 ns settle), sampled n = 17
//   n = 17       trial b=1, code r|2   decided 17.5 (12.5 ns settle), sampled n = 18
//   n = 18       trial b=0, code r|1   decided 18.5 (12.5 ns settle), sampled n = 19
//   n = 19       final code (or 16 with FAIL) and DONE
// Decisions wait 1, 2, 2, 1, 1 cycles (R13); search start (n = 12) to DONE (n = 19) is
// seven cycles, DONE and the code load on the search's cycle 8. EN rise to DONE is
// 18 to 19 cycles (2 sync + 10 wait + 7 search), about 0.46 us at 40 MHz.
// Falling-edge decisions at 13.5 and 15.5 (a 2-cycle wait's first half) are ignored.

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,   // 40 MHz calibration clock
    input  logic       en,    // high: calibrate; low: asynchronous reset
    input  logic       dec,   // comparator decision, 1 = above threshold
    output logic [4:0] code,  // tail DAC code
    output logic       done,  // calibration finished (also when FAIL)
    output logic       fail   // no plausible code: code parked at 16
);

  localparam logic [4:0] CODE_PARK = 5'd16;  // start-up code and FAIL code
  localparam logic [5:0] CODE_MIN  = 6'd4;   // lowest passing code <= 4 is implausible (R6)

  // cycle counter k after the synchronised release, value before edge k+1:
  // the edge that finds cnt = K_Sb samples the decision on bit b
  localparam logic [4:0] K_S4 = 5'd10;       // W = 10 cycles of code 16, then 1-cycle wait
  localparam logic [4:0] K_S3 = K_S4 + 5'd2; // 8-LSB step: 2-cycle wait
  localparam logic [4:0] K_S2 = K_S3 + 5'd2; // 4-LSB step: 2-cycle wait
  localparam logic [4:0] K_S1 = K_S2 + 5'd1; // 2-LSB step: 1-cycle wait
  localparam logic [4:0] K_S0 = K_S1 + 5'd1; // 1-LSB step: 1-cycle wait

  // ---- EN synchroniser: asynchronous assert, synchronised release ----
  logic en_q1, en_q2;
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_q1 <= 1'b0;
      en_q2 <= 1'b0;
    end else begin
      en_q1 <= 1'b1;
      en_q2 <= en_q1;
    end
  end
  wire rst_n = en_q2;

  // ---- search state ----
  logic [4:0] cnt;   // cycles since release, stops counting at DONE
  logic [4:0] res;   // bits kept so far (codes known to fail)

  // bit under trial at this edge (one-hot), zero on edges that sample nothing
  logic [4:0] bsel;
  always_comb begin
    case (cnt)
      K_S4:    bsel = 5'b10000;
      K_S3:    bsel = 5'b01000;
      K_S2:    bsel = 5'b00100;
      K_S1:    bsel = 5'b00010;
      K_S0:    bsel = 5'b00001;
      default: bsel = 5'b00000;
    endcase
  end

  // keep the trial bit where DEC says below threshold
  logic [4:0] kept;
  assign kept = dec ? res : (res | bsel);

  // lowest passing code, 6-bit so that 31 + 1 does not wrap to 0
  logic [5:0] lowest;
  assign lowest = {1'b0, kept} + 6'd1;
  logic implausible;
  assign implausible = lowest[5] | (lowest <= CODE_MIN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cnt  <= 5'd0;
      res  <= 5'd0;
      code <= CODE_PARK;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (!done) begin
      cnt <= cnt + 5'd1;
      if (bsel != 5'b00000) begin
        res <= kept;
        if (bsel[0]) begin
          code <= implausible ? CODE_PARK : lowest[4:0];
          fail <= implausible;
          done <= 1'b1;
        end else begin
          code <= kept | (bsel >> 1);  // next trial: result | 2^(b-1)
        end
      end
    end
  end

endmodule
