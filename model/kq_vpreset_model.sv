`timescale 1ns / 1fs

// Preset ladder, real-number model: tap level and tap conductance onto vtune and vc1
module kq_vpreset_model (
    input  logic lo,
    input  logic mid,
    input  logic hi,
    output real  level,
    output real  conductance
);

  real  lo_v, mid_v, hi_v, tap_ohm;
  int   failures = 0;
  logic loaded = 1'b0;

  initial begin
    level = 0.0;
    conductance = 0.0;
    lo_v    = kq_model_pkg::value("preset_lo");
    mid_v   = kq_model_pkg::value("preset_mid");
    hi_v    = kq_model_pkg::value("preset_hi");
    tap_ohm = kq_model_pkg::value("preset_tap");
    if (tap_ohm <= 0.0) $fatal(1, "kq_vpreset_model: tap resistance must be positive");
    loaded = 1'b1;
  end

  always @(lo, mid, hi) begin
    if (!loaded) wait (loaded);
    if (!$isunknown({lo, mid, hi}) && $countones({lo, mid, hi}) > 1) begin
      failures++;
      $display("ASSERT %0.6f kq_vpreset_model: taps %b%b%b not one-hot", $realtime, lo, mid, hi);
    end
    if (lo === 1'b1) level = lo_v;
    else if (mid === 1'b1) level = mid_v;
    else if (hi === 1'b1) level = hi_v;
    conductance = (lo === 1'b1 || mid === 1'b1 || hi === 1'b1) ? 1.0 / tap_ohm : 0.0;
  end

endmodule
