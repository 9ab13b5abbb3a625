`timescale 1ns / 1ps

// Register block: CTRL and WINDOW storage, the start pulse and the read multiplexer
module kq_ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  addr,
    input  logic        write,
    input  logic [5:0]  wdata,
    output logic [15:0] rdata,
    output logic        start,
    output logic [1:0]  sel,
    output logic        manual,
    output logic [1:0]  search_window,
    output logic [1:0]  trim_window,
    output logic [1:0]  lock_window,
    output logic        band_write,
    output logic        code_write,
    input  logic [3:0]  band,
    input  logic [5:0]  code,
    input  logic        lock,
    input  logic        band_err,
    input  logic        trim_err,
    input  logic        busy,
    input  logic        loss,
    input  logic [7:0]  restarts,
    input  logic [11:0] window_count
);

  localparam logic [2:0] CTRL   = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] BAND   = 3'd2;
  localparam logic [2:0] PUMP   = 3'd3;
  localparam logic [2:0] COUNT  = 3'd4;
  localparam logic [2:0] WINDOW = 3'd5;

  logic [1:0] ratio;
  logic       standby;

  // CTRL and WINDOW
  // sel is decoded as CTRL is written, so the divider's select leaves a flop; ratio 3 is reserved
  // and divides by 8.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio         <= 2'd0;
      sel           <= 2'b00;
      manual        <= 1'b0;
      standby       <= 1'b0;
      search_window <= 2'd1;
      trim_window   <= 2'd3;
      lock_window   <= 2'd1;
    end else if (write && addr == CTRL) begin
      ratio   <= wdata[2:1];
      sel     <= (wdata[2:1] == 2'd0) ? 2'b00 : (wdata[2:1] == 2'd1) ? 2'b01 : 2'b10;
      manual  <= wdata[3];
      standby <= wdata[4];
    end else if (write && addr == WINDOW) begin
      search_window <= wdata[1:0];
      trim_window   <= wdata[3:2];
      lock_window   <= wdata[5:4];
    end

  // The start pulse is registered so that the sequencer sees the manual bit written with it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start <= 1'b0;
    else        start <= write && addr == CTRL && wdata[0];

  // BAND and PUMP are held by the sequencer
  assign band_write = write && addr == BAND;
  assign code_write = write && addr == PUMP;

  // read multiplexer
  always_comb begin
    rdata = 16'd0;
    case (addr)
      CTRL:    rdata[4:1] = {standby, manual, ratio};
      STATUS:  rdata      = {restarts, loss, busy, 3'b000, trim_err, band_err, lock};
      BAND:    rdata[3:0] = band;
      PUMP:    rdata[5:0] = code;
      COUNT:   rdata[11:0] = window_count;
      WINDOW:  rdata[5:0] = {lock_window, trim_window, search_window};
      default: rdata = 16'd0;
    endcase
  end

endmodule
