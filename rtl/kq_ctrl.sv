`timescale 1ns / 1ps

// Kilquad control logic: sequencer, band search, gain trim, feedback counter, lock detector and
// registers. Every register runs from the reference clock except the Gray counter, which runs from
// fb and is read through a two-flop synchroniser.
module kq_ctrl #(
    parameter int TRIM_CONSTANT = 1966
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [2:0]  addr,
    input  logic        write,
    // Registers hold at most six bits, so wdata[15:6] is never read.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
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

  logic        reset_n;
  logic [1:0]  reset_pipe;
  logic        start;
  logic        manual;
  logic [1:0]  search_window;
  logic [1:0]  trim_window;
  logic [1:0]  lock_window;
  logic        band_write;
  logic        code_write;
  logic [11:0] fb_count;
  logic [11:0] window_count;
  logic [5:0]  code_register;
  logic        loss;
  logic [7:0]  restarts;

  // reset: asynchronous assert, synchronous release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  kq_ctrl_regs regs (
      .clk          (clk),
      .rst_n        (reset_n),
      .addr         (addr),
      .write        (write),
      .wdata        (wdata[5:0]),
      .rdata        (rdata),
      .start        (start),
      .sel          (sel),
      .manual       (manual),
      .search_window(search_window),
      .trim_window  (trim_window),
      .lock_window  (lock_window),
      .band_write   (band_write),
      .code_write   (code_write),
      .band         (band),
      .code         (code_register),
      .lock         (lock),
      .band_err     (band_err),
      .trim_err     (trim_err),
      .busy         (busy),
      .loss         (loss),
      .restarts     (restarts),
      .window_count (window_count)
  );

  kq_ctrl_counter counter (
      .clk     (clk),
      .rst_n   (reset_n),
      .fb      (fb),
      .fb_rst_n(rst_n),
      .count   (fb_count)
  );

  kq_ctrl_seq #(
      .TRIM_CONSTANT(TRIM_CONSTANT)
  ) seq (
      .clk          (clk),
      .rst_n        (reset_n),
      .start        (start),
      .manual       (manual),
      .search_window(search_window),
      .trim_window  (trim_window),
      .lock_window  (lock_window),
      .band_write   (band_write),
      .band_data    (wdata[3:0]),
      .code_write   (code_write),
      .code_data    (wdata[5:0]),
      .fb_count     (fb_count),
      .band         (band),
      .code         (code_register),
      .pump_code    (code),
      .en           (en),
      .preset_lo    (preset_lo),
      .preset_mid   (preset_mid),
      .preset_hi    (preset_hi),
      .byp          (byp),
      .busy         (busy),
      .lock         (lock),
      .band_err     (band_err),
      .trim_err     (trim_err),
      .loss         (loss),
      .restarts     (restarts),
      .window_count (window_count)
  );

endmodule
