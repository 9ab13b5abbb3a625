`timescale 1ns / 1ps

// kq_ctrl stand-in whose en is decoded from a two-bit state, every other line from a flop
module kq_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    output logic       en,
    output logic [3:0] band,
    output logic [5:0] code,
    output logic       preset_lo,
    output logic       preset_mid,
    output logic       preset_hi,
    output logic       byp,
    output logic [1:0] sel
);
  logic [1:0] state;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 2'd0;
      {band, code, preset_lo, preset_mid, preset_hi, byp, sel} <= '0;
    end else begin
      state <= state + {1'b0, go};
      {band, code, preset_lo, preset_mid, preset_hi, byp, sel} <=
          {band[2:0], code, preset_lo, preset_mid, preset_hi, byp, sel, state[1]};
    end

  assign en = state != 2'd0;
endmodule
