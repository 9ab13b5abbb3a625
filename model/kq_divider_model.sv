`timescale 1ns / 1fs

// Feedback divider, real-number model: the ring divided by 24, 28 or 32 after its delay.
// The input is the ring already divided by PRESCALE (kq_qdiv and kq_div2).
module kq_divider_model #(
    parameter int PRESCALE = 4
) (
    input  logic       in,
    input  logic [1:0] sel,
    output logic       fb
);

  real  delay_ns;
  int   ratio;
  int   edges = 0;
  int   failures = 0;

  initial begin
    fb = 1'b0;
    delay_ns = kq_model_pkg::value("divider_delay") * 1e9;
    if (delay_ns < 0.0) $fatal(1, "kq_divider_model: negative delay");
  end

  always @(posedge in) begin
    case (sel)
      2'b00:   ratio = 24;
      2'b01:   ratio = 28;
      2'b10:   ratio = 32;
      default: begin
        ratio = 32;
        failures++;
        $display("ASSERT %0.6f kq_divider_model: select %b is not a ratio", $realtime, sel);
      end
    endcase
    edges++;
    if (edges >= ratio / PRESCALE) edges = 0;
    if (edges == 0) fb <= #(delay_ns) 1'b1;
    if (edges == ratio / PRESCALE / 2) fb <= #(delay_ns) 1'b0;
  end

endmodule
