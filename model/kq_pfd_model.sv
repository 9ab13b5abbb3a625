`timescale 1ns / 1fs

// Tri-state phase-frequency detector, real-number model with its reset pulse
module kq_pfd_model (
    input  logic ref_in,
    input  logic fb,
    output logic up,
    output logic dn
);

  real reset_ns;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    reset_ns = kq_model_pkg::value("pfd_reset") * 1e9;
    if (reset_ns <= 0.0) $fatal(1, "kq_pfd_model: reset pulse must be positive");
  end

  always @(posedge ref_in) up = 1'b1;
  always @(posedge fb) dn = 1'b1;

  // both high for the reset pulse after the later edge
  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(reset_ns);
      up = 1'b0;
      dn = 1'b0;
    end

endmodule
