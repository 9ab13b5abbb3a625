`timescale 1ns / 1ps

// kq_ctrl stand-in with busy unknown and rdata[3] floating at address 2
module kq_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [2:0]  addr,
    input  logic        write,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    output logic        en,
    output logic [3:0]  band,
    output logic [5:0]  code,
    output logic        preset_lo,
    output logic        preset_mid,
    output logic        preset_hi,
    output logic        byp,
    output logic [1:0]  sel,
    output logic        lock,
    output logic        band_err,
    output logic        trim_err,
    output logic        busy
);
  assign rdata      = (addr == 3'd2) ? 16'b0000_0000_0000_z000 : 16'h0000;
  assign en         = 1'b0;
  assign band       = 4'd0;
  assign code       = 6'd0;
  assign preset_lo  = 1'b0;
  assign preset_mid = 1'b0;
  assign preset_hi  = 1'b0;
  assign byp        = 1'b1;
  assign sel        = 2'b00;
  assign lock       = 1'b0;
  assign band_err   = 1'b0;
  assign trim_err   = 1'b0;
  assign busy       = 1'bx;
endmodule
