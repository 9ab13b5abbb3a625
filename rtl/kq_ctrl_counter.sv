`timescale 1ns / 1ps

// Feedback counter, Gray coded in the fb domain and binary in the clk domain. The sequencer takes
// differences at its window edges, so the count wraps freely.
module kq_ctrl_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        fb_rst_n,
    output logic [11:0] count
);

  logic [1:0]  fb_reset_pipe;
  logic        fb_reset_n;
  logic [11:0] fb_binary;
  logic [11:0] fb_binary_next;
  logic [11:0] fb_gray;
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] sync_binary;

  // reset release in the fb domain
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) fb_reset_pipe <= 2'b00;
    else           fb_reset_pipe <= {fb_reset_pipe[0], 1'b1};

  assign fb_reset_n = fb_reset_pipe[1];

  // Gray counter, registered so that one bit moves per fb edge
  assign fb_binary_next = fb_binary + 12'd1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_binary <= 12'd0;
      fb_gray   <= 12'd0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // two-flop synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= 12'd0;
      gray_sync <= 12'd0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end

  // Gray to binary
  always_comb
    for (int i = 0; i < 12; i++) sync_binary[i] = ^(gray_sync >> i);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= 12'd0;
    else        count <= sync_binary;

endmodule
