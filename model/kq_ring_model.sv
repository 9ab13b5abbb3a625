`timescale 1ns / 1fs

// Ring oscillator, real-number model with its output divided by DIVIDE. The band's frequency at mid
// vtune passes the tail filter after the band DAC, a first-order low-pass shorted while byp is high,
// while vtune's share of the curve takes the fine path and does not. The filter's open corner and
// each band's time constant with the bypass closed come from the band settling runs.
module kq_ring_model #(
    parameter int  DIVIDE = 4
) (
    input  logic       en,
    input  logic       byp,
    input  logic [3:0] band,
    input  real        vtune,
    input  real        vtune_slope,
    input  real        vtune_updated_ns,
    input  logic       active,
    input  logic       pump_on,
    output logic       out
);

  localparam int MAX_POINTS = 32;

  real    points_v[MAX_POINTS];
  real    freq[16][MAX_POINTS];
  real    slope[16][MAX_POINTS];
  int     points;
  real    step_ns;
  real    override_slope;

  // Kvco override state
  logic   line_on = 1'b0;
  logic [3:0] line_band;
  real    line_v;
  real    line_f;

  // tail filter state: the filtered share minus its target, as of tail_since_ns
  localparam real TAIL_REST_HZ = 100.0;
  real    mid_v;
  real    tail_target = 0.0;
  real    tail_error = 0.0;
  real    tail_since_ns = 0.0;
  real    bypass_tau_ns[16];
  real    tail_tau_ns;
  real    filter_tau_ns;
  logic   tail_moving = 1'b0;

  real    phase;
  real    remaining;
  real    frequency_now;
  real    wait_ns;
  int     failures = 0;
  logic   loaded = 1'b0;

  initial out = 1'b0;

  // Monotone cubic through the measured points (Fritsch-Carlson). Outside the measured range the
  // end value is held, because nothing was measured there.
  function real curve(int b, real v);
    int    k;
    real   h;
    real   s;
    real   h00, h10, h01, h11;
    if (v <= points_v[0]) return freq[b][0];
    if (v >= points_v[points-1]) return freq[b][points-1];
    k = 0;
    while (k < points - 2 && v > points_v[k+1]) k++;
    h = points_v[k+1] - points_v[k];
    s = (v - points_v[k]) / h;
    h00 = (1.0 + 2.0*s) * (1.0 - s) * (1.0 - s);
    h10 = s * (1.0 - s) * (1.0 - s);
    h01 = s * s * (3.0 - 2.0*s);
    h11 = s * s * (s - 1.0);
    return h00*freq[b][k] + h10*h*slope[b][k] + h01*freq[b][k+1] + h11*h*slope[b][k+1];
  endfunction

  function real frequency(int b, real v);
    if (line_on && b == int'(line_band)) return line_f + override_slope * (v - line_v);
    return curve(b, v);
  endfunction

  // knot slopes
  task automatic fit_slopes();
    real secant[MAX_POINTS];
    real a, c, r;
    for (int b = 0; b < 16; b++) begin
      for (int k = 0; k < points - 1; k++)
        secant[k] = (freq[b][k+1] - freq[b][k]) / (points_v[k+1] - points_v[k]);
      slope[b][0] = secant[0];
      slope[b][points-1] = secant[points-2];
      for (int k = 1; k < points - 1; k++)
        slope[b][k] = (secant[k-1] * secant[k] <= 0.0) ? 0.0 : 0.5 * (secant[k-1] + secant[k]);
      for (int k = 0; k < points - 1; k++) begin
        if (secant[k] == 0.0) begin
          slope[b][k] = 0.0;
          slope[b][k+1] = 0.0;
        end else begin
          a = slope[b][k] / secant[k];
          c = slope[b][k+1] / secant[k];
          r = a*a + c*c;
          if (r > 9.0) begin
            slope[b][k]   = 3.0 * a / $sqrt(r) * secant[k];
            slope[b][k+1] = 3.0 * c / $sqrt(r) * secant[k];
          end
        end
      end
    end
  endtask

  initial begin
    points = kq_model_pkg::count("ring_points");
    if (points < 2 || points > MAX_POINTS) $fatal(1, "kq_ring_model: %0d vtune points", points);
    for (int k = 0; k < points; k++) begin
      points_v[k] = kq_model_pkg::value("ring_vtune", k);
      if (k > 0 && points_v[k] <= points_v[k-1]) $fatal(1, "kq_ring_model: vtune points not rising");
      for (int b = 0; b < 16; b++) begin
        freq[b][k] = kq_model_pkg::value("ring_freq", b, k);
        if (freq[b][k] <= 0.0) $fatal(1, "kq_ring_model: band %0d point %0d not positive", b, k);
      end
    end
    fit_slopes();
    step_ns = kq_model_pkg::value("step_s") * 1e9;
    mid_v = kq_model_pkg::value("preset_mid");
    filter_tau_ns = 1.0e9 / (2.0 * 3.14159265358979 * kq_model_pkg::value("tail_corner"));
    if (!(filter_tau_ns > 0.0)) $fatal(1, "kq_ring_model: tail corner must be positive");
    for (int b = 0; b < 16; b++) begin
      bypass_tau_ns[b] = kq_model_pkg::value("tail_bypass_tau", b) * 1e9;
      if (!(bypass_tau_ns[b] > 0.0)) $fatal(1, "kq_ring_model: band %0d bypass time constant not positive", b);
    end
    tail_tau_ns = bypass_tau_ns[0];
    override_slope = kq_model_pkg::value("kvco_override");
    loaded = 1'b1;
  end

  // Kvco override: a line through the operating point where the pump starts
  always @(posedge pump_on) begin
    if (override_slope > 0.0) begin
      line_band = band;
      line_v    = vtune;
      line_f    = curve(int'(band), vtune);
      line_on   = 1'b1;
    end
  end

  always @(negedge pump_on) line_on = 1'b0;

  // tail filter
  function real tail_at(real t_ns);
    return tail_error * $exp(-(t_ns - tail_since_ns) / tail_tau_ns);
  endfunction

  task automatic tail_rebase();
    tail_error    = tail_at($realtime);
    tail_since_ns = $realtime;
    tail_moving   = tail_error > TAIL_REST_HZ || tail_error < -TAIL_REST_HZ;
  endtask

  // The ring applies band, en and byp changes at its own next step, so that both simulators
  // see them in the same order. The power-down clamps the tail line, so its target is zero while en
  // is low.
  logic       tail_en = 1'b0;
  logic [3:0] tail_band = 4'd0;
  logic       tail_bypass = 1'b1;

  task automatic tail_update();
    real target;
    if (en === tail_en && band === tail_band && byp === tail_bypass) return;
    tail_rebase();
    target = (en === 1'b1 && !$isunknown(band)) ? curve(int'(band), mid_v) : 0.0;
    tail_error += tail_target - target;
    tail_target = target;
    // a move settles at its new band's rate, the slowest band's while the band is unknown
    if (byp === 1'b0) tail_tau_ns = filter_tau_ns;
    else if ($isunknown(band)) tail_tau_ns = slowest_bypass();
    else tail_tau_ns = bypass_tau_ns[int'(band)];
    tail_en     = en;
    tail_band   = band;
    tail_bypass = byp;
    tail_moving = tail_error > TAIL_REST_HZ || tail_error < -TAIL_REST_HZ;
  endtask

  function real slowest_bypass();
    real tau = bypass_tau_ns[0];
    for (int b = 1; b < 16; b++) if (bypass_tau_ns[b] > tau) tau = bypass_tau_ns[b];
    return tau;
  endfunction

  // Band current error still left, as a fraction of the ring's frequency at mid vtune
  function real tail_fraction(real t_ns);
    if (tail_target <= 0.0) return 0.0;
    return tail_at(t_ns) / tail_target;
  endfunction

  // A ring whose tail line is still low runs slow, never backwards.
  function real ring_frequency(int b, real v, real t_ns);
    real f;
    f = frequency(b, v) + tail_at(t_ns);
    return (f > 1e6) ? f : 1e6;
  endfunction

  // checks
  always @(band)
    if (en === 1'b1 && $isunknown(band)) begin
      failures++;
      $display("ASSERT %0.6f kq_ring_model: band unknown with the ring enabled", $realtime);
    end

  // vtune ahead of the filter's last update, from its slope there
  function real vtune_at(real t_ns);
    return vtune + vtune_slope * (t_ns - vtune_updated_ns) * 1e-9;
  endfunction

  // Phase integration. While the filter or the tail line moves, steps are at most step_ns and take
  // the frequency at their midpoint; otherwise the ring runs straight to its next output edge.
  initial begin
    wait (loaded);
    phase = 0.0;
    forever begin
      tail_update();
      if (en !== 1'b1) begin
        out   = 1'b0;
        phase = 0.0;
        @(posedge en);
      end else begin
        remaining = 0.5 * DIVIDE - phase;
        if (tail_moving) tail_rebase();
        if (active || tail_moving) begin
          frequency_now = ring_frequency(int'(band), vtune_at($realtime), $realtime);
          wait_ns = remaining / frequency_now * 1e9;
          if (wait_ns > step_ns) wait_ns = step_ns;
          frequency_now = ring_frequency(int'(band), vtune_at($realtime + 0.5 * wait_ns),
                                         $realtime + 0.5 * wait_ns);
        end else begin
          frequency_now = ring_frequency(int'(band), vtune, $realtime);
        end
        wait_ns = remaining / frequency_now * 1e9;
        if ((active || tail_moving) && wait_ns > step_ns) begin
          #(step_ns);
          phase += frequency_now * step_ns * 1e-9;
        end else begin
          #(wait_ns);
          phase = 0.0;
          if (en) out = ~out;
        end
      end
    end
  end

endmodule
