`timescale 1ns / 1ps

// Restoring divider, one quotient bit a clock
module kq_ctrl_divider #(
    parameter int WIDTH = 18
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);

  localparam int STEP_WIDTH = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]      remainder;
  logic [WIDTH:0]        shifted;
  logic [WIDTH-1:0]      denominator;
  logic [STEP_WIDTH-1:0] steps;
  logic                  running;

  assign shifted = {remainder, quotient[WIDTH-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder   <= '0;
      quotient    <= '0;
      denominator <= '0;
      steps       <= '0;
      running     <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder   <= '0;
        quotient    <= dividend;
        denominator <= divisor;
        steps       <= STEP_WIDTH'(WIDTH);
        running     <= 1'b1;
      end else if (running) begin
        if (shifted >= {1'b0, denominator}) begin
          remainder <= WIDTH'(shifted - {1'b0, denominator});
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end
        steps <= steps - 1'b1;
        if (steps == STEP_WIDTH'(1)) begin
          running <= 1'b0;
          done    <= 1'b1;
        end
      end
    end

endmodule
