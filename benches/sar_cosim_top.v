// sar_cosim_top -- d_cosim's top module for the flow's gate netlist (benches/sar_cosim.inc).
// The flow writes sar_cal's ports in its own order (6_final.v: clk, dec, done, en, fail, code);
// d_cosim takes ports in module order, so this fixes the RTL's order by name: inputs [clk en dec],
// outputs [code[4] .. code[0] done fail]. Wires only.
`timescale 1ns / 1ps

module sar_cosim_top (
    input  wire       clk,
    input  wire       en,
    input  wire       dec,
    output wire [4:0] code,
    output wire       done,
    output wire       fail
);
  sar_cal gates (.clk(clk), .en(en), .dec(dec), .code(code), .done(done), .fail(fail));
endmodule
