`timescale 1ns / 1ps

// Reset test of kq_ctrl with fb running and with fb stopped
module kq_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb = 1'b0;
  logic        fb_stopped = 1'b0;
  logic [2:0]  addr = 3'bxxx;
  logic        write = 1'bx;
  logic [15:0] wdata = 16'hxxxx;

  logic [15:0] rdata[2];
  logic        en[2];
  logic [3:0]  band[2];
  logic [5:0]  code[2];
  logic        preset_lo[2];
  logic        preset_mid[2];
  logic        preset_hi[2];
  logic        byp[2];
  logic [1:0]  sel[2];
  logic        lock[2];
  logic        band_err[2];
  logic        trim_err[2];
  logic        busy[2];

  int unknowns = 0;

  always #4 clk = ~clk;
  always #3.55 fb = ~fb;

  kq_ctrl running (
      .clk(clk), .rst_n(rst_n), .fb(fb), .addr(addr), .write(write), .wdata(wdata),
      .rdata(rdata[0]), .en(en[0]), .band(band[0]), .code(code[0]), .preset_lo(preset_lo[0]),
      .preset_mid(preset_mid[0]), .preset_hi(preset_hi[0]), .byp(byp[0]),
      .sel(sel[0]), .lock(lock[0]),
      .band_err(band_err[0]), .trim_err(trim_err[0]), .busy(busy[0])
  );

  kq_ctrl stopped (
      .clk(clk), .rst_n(rst_n), .fb(fb_stopped), .addr(addr), .write(write), .wdata(wdata),
      .rdata(rdata[1]), .en(en[1]), .band(band[1]), .code(code[1]), .preset_lo(preset_lo[1]),
      .preset_mid(preset_mid[1]), .preset_hi(preset_hi[1]), .byp(byp[1]),
      .sel(sel[1]), .lock(lock[1]),
      .band_err(band_err[1]), .trim_err(trim_err[1]), .busy(busy[1])
  );

  function automatic int count_unknown(logic [15:0] value, int width);
    int n = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    return n;
  endfunction

  // every output of both copies, then rdata at every address
  task automatic check_outputs();
    for (int copy = 0; copy < 2; copy++) begin
      unknowns += count_unknown(16'(en[copy]), 1);
      unknowns += count_unknown(16'(band[copy]), 4);
      unknowns += count_unknown(16'(code[copy]), 6);
      unknowns += count_unknown(16'(preset_lo[copy]), 1);
      unknowns += count_unknown(16'(preset_mid[copy]), 1);
      unknowns += count_unknown(16'(preset_hi[copy]), 1);
      unknowns += count_unknown(16'(byp[copy]), 1);
      unknowns += count_unknown(16'(sel[copy]), 2);
      unknowns += count_unknown(16'(lock[copy]), 1);
      unknowns += count_unknown(16'(band_err[copy]), 1);
      unknowns += count_unknown(16'(trim_err[copy]), 1);
      unknowns += count_unknown(16'(busy[copy]), 1);
    end
    for (int a = 0; a < 8; a++) begin
      @(negedge clk);
      addr = 3'(a);
      #1;
      for (int copy = 0; copy < 2; copy++) unknowns += count_unknown(rdata[copy], 16);
    end
  endtask

  initial begin
    // flops start unknown, then reset asserts between clock edges
    #10 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    addr  = 3'd0;
    write = 1'b0;
    wdata = 16'h0000;
    repeat (2) @(negedge clk);
    check_outputs();

    @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    check_outputs();

    repeat (20) @(negedge clk);
    check_outputs();

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
