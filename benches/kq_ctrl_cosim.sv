`timescale 1ns / 1ps

// kq_ctrl beside the loop bench's settling run (ngspice d_cosim). It is reset, given the run's band,
// code and ratio in manual mode with 32-cycle lock windows, and started within the first reference
// cycles, and it prints its lock flag and outputs as they change.
module kq_ctrl_cosim (
    input  logic [1:0]  inputs,
    output logic [11:0] outputs
);

  `include "kq_ctrl_cosim_params.svh"

  logic        rst_n;
  logic [2:0]  addr = 3'd1;
  logic        write = 1'b0;
  logic [15:0] wdata = 16'd0;
  logic [15:0] rdata;
  logic        ref_clk, fb, lock, byp;
  logic [3:0]  band;
  logic [5:0]  code;
  logic        en, preset_lo, preset_mid, preset_hi, band_err, trim_err, busy;
  logic [1:0]  sel;

  // One vector each way. ivlng takes the deck's node lists most significant bit first.
  assign ref_clk = inputs[1];
  assign fb      = inputs[0];
  assign outputs = {lock, band, code, byp};

  kq_ctrl ctrl (
      .clk(ref_clk), .rst_n(rst_n), .fb(fb), .addr(addr), .write(write), .wdata(wdata),
      .rdata(rdata), .en(en), .band(band), .code(code), .preset_lo(preset_lo),
      .preset_mid(preset_mid), .preset_hi(preset_hi), .byp(byp), .sel(sel), .lock(lock),
      .band_err(band_err), .trim_err(trim_err), .busy(busy)
  );

  // register writes, one a cycle, set up on the falling edge
  task automatic put(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
  endtask

  // rst_n goes from unknown to low so that the asynchronous resets see an edge
  initial begin
    rst_n = 1'bx;
    #0.001 rst_n = 1'b0;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);
    put(3'd5, 16'h0d);
    put(3'd2, 16'(BAND));
    put(3'd3, 16'(CODE));
    put(3'd0, 16'((RATIO << 1) | (1 << 3) | 1));
    @(negedge ref_clk);
    write = 1'b0;
    addr  = 3'd1;
    $display("kq_ctrl: started at %0.3f ns, manual band %0d code %0d", $realtime, BAND, CODE);
  end

  always @(lock, band, code, band_err, trim_err)
    if (rst_n === 1'b1)
      $display("kq_ctrl: %0.3f ns lock %b band %0d code %0d band_err %b trim_err %b", $realtime, lock,
               band, code, band_err, trim_err);

endmodule
