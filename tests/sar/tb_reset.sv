// tb_reset -- reset test of rtl/sar_cal.sv in Icarus (row sar_reset: sar.unknown_outputs max 0).
//
// Every flop powers up unknown (x). EN starts unknown and then falls with CLK stopped, so
// only the asynchronous reset can clear the outputs; later CLK runs with EN low, then EN
// rises and a whole calibration runs. DEC is left unknown until the first decision is made
// (falling edge 12.5 after EN rises): the SAR must not sample it earlier.
// At each check every output bit (code[4:0], done, fail) that is x or z counts one; the sum
// prints as "unknown_outputs = N", with "checks = N" (points checked).

`timescale 1ns / 1ps

module tb_reset;

  localparam real TCLK = 25.0;

  logic       clk = 1'b0;
  logic       en  = 1'bx;
  logic       dec = 1'bx;
  logic       clk_run = 1'b0;
  logic [4:0] code;
  logic       done, fail;

  sar_cal dut (.clk(clk), .en(en), .dec(dec), .code(code), .done(done), .fail(fail));

  always #(TCLK / 2.0) if (clk_run) clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(input string where);
    logic [6:0] v;
    v = {code, done, fail};
    checks++;
    for (int i = 0; i < 7; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %s: bit %0d of {code,done,fail}:%b (t:%0.1f ns)", where, 6 - i, v, $realtime);
      end
  endtask

  // comparator: decides on the falling edge, 1 = above threshold, threshold code 13
  int n = 0;
  always @(posedge clk) if (en === 1'b1) n = n + 1;
  always @(negedge clk) if (en === 1'b1 && n >= 12) dec <= #1 (code >= 5'd13);

  initial begin
    #10;
    en = 1'b0;               // reset asserted, CLK stopped
    #1;
    check("EN low, no clock edge yet");
    #20;
    clk_run = 1'b1;          // CLK runs with EN low
    repeat (3) begin
      @(negedge clk);
      check("EN low, clock running");
    end
    #3 en = 1'b1;            // release
    repeat (24) begin
      @(negedge clk);
      check($sformatf("calibration, edge %0d after EN", n));
    end
    if (done !== 1'b1) $display("NOTE: DONE not high after 24 edges");
    en = 1'b0;               // asynchronous reset again, mid-cycle
    #0.1;
    check("EN low again, before the next edge");
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
