`timescale 1ns / 1fs

// Loop filter, real-number model: R1 from vtune to vc1, C1 on vc1, C2 on vtune, preset tap on both
module kq_filter_model (
    input  real  current,
    input  real  preset_level,
    input  real  preset_conductance,
    input  real  kick_v,
    input  int   kicks,
    output real  vtune,
    output real  vc1,
    output real  slope,
    output real  updated_ns,
    output logic active
);

  // a node closer than this to its final value counts as settled
  localparam real REST_V = 1e-6;

  real  r1, c1, c2;
  real  step_ns;
  real  last_ns;
  real  held_current;
  real  held_level;
  real  held_conductance;
  int   failures = 0;
  logic loaded = 1'b0;

  initial begin
    active = 1'b0;
    r1 = kq_model_pkg::value("filter_r1");
    c1 = kq_model_pkg::value("filter_c1");
    c2 = kq_model_pkg::value("filter_c2");
    if (r1 <= 0.0 || c1 <= 0.0 || c2 <= 0.0) $fatal(1, "kq_filter_model: R1, C1 and C2 must be positive");
    step_ns = kq_model_pkg::value("step_s") * 1e9;
    vtune = kq_model_pkg::value("vtune_init");
    vc1 = vtune;
    slope = 0.0;
    updated_ns = $realtime;
    held_current = 0.0;
    held_level = 0.0;
    held_conductance = 0.0;
    last_ns = $realtime;
    loaded = 1'b1;
  end

  // (exp(x t) - 1) / x, with its series near x t = 0
  function real phi(real x, real t);
    real z;
    z = x * t;
    if (z > -1e-6 && z < 1e-6) return t * (1.0 + 0.5*z + z*z/6.0);
    return ($exp(z) - 1.0) / x;
  endfunction

  // Exact update over dt with the inputs held: x' = A x + b, solved through the two real
  // eigenvalues of A (an RC network has no others).
  task advance(real dt);
    real g1, gp;
    real a11, a12, a21, a22, b1, b2;
    real trace_a, det_a, half_gap, l1, l2;
    real e1, e2, p1, p2;
    real m11, m12, m21, m22, q11, q12, q21, q22;
    real v0, w0;
    if (dt <= 0.0) return;
    g1 = 1.0 / r1;
    gp = held_conductance;
    a11 = -(g1 + gp) / c2;
    a12 = g1 / c2;
    a21 = g1 / c1;
    a22 = -(g1 + gp) / c1;
    b1  = (held_current + gp * held_level) / c2;
    b2  = gp * held_level / c1;
    trace_a = a11 + a22;
    det_a = a11*a22 - a12*a21;
    half_gap = $sqrt(0.25*trace_a*trace_a - det_a);
    l1 = 0.5*trace_a + half_gap;
    l2 = 0.5*trace_a - half_gap;
    e1 = $exp(l1 * dt);
    e2 = $exp(l2 * dt);
    p1 = phi(l1, dt);
    p2 = phi(l2, dt);
    // expm(A dt) and its integral, from (A - l2 I) and (A - l1 I)
    m11 = (e1*(a11 - l2) - e2*(a11 - l1)) / (l1 - l2);
    m12 = (e1 - e2) * a12 / (l1 - l2);
    m21 = (e1 - e2) * a21 / (l1 - l2);
    m22 = (e1*(a22 - l2) - e2*(a22 - l1)) / (l1 - l2);
    q11 = (p1*(a11 - l2) - p2*(a11 - l1)) / (l1 - l2);
    q12 = (p1 - p2) * a12 / (l1 - l2);
    q21 = (p1 - p2) * a21 / (l1 - l2);
    q22 = (p1*(a22 - l2) - p2*(a22 - l1)) / (l1 - l2);
    v0 = vtune;
    w0 = vc1;
    vtune = m11*v0 + m12*w0 + q11*b1 + q12*b2;
    vc1   = m21*v0 + m22*w0 + q21*b1 + q22*b2;
  endtask

  task update();
    advance(($realtime - last_ns) * 1e-9);
    last_ns = $realtime;
    held_current = current;
    held_level = preset_level;
    held_conductance = preset_conductance;
    slope = (held_current + held_conductance * (held_level - vtune) - (vtune - vc1) / r1) / c2;
    updated_ns = last_ns;
    active = (held_current != 0.0)
          || (vtune - vc1 > REST_V) || (vc1 - vtune > REST_V)
          || (held_conductance > 0.0
              && (vtune - held_level > REST_V || held_level - vtune > REST_V
                  || vc1 - held_level > REST_V || held_level - vc1 > REST_V));
  endtask

  always @(current, preset_level, preset_conductance)
    if (loaded) update();

  // A kick moves vtune and vc1 together, as the preset does when it opens onto a charged filter.
  always @(kicks)
    if (loaded && kicks > 0) begin
      update();
      vtune += kick_v;
      vc1   += kick_v;
      update();
    end

  // fine steps while anything moves
  initial begin
    wait (loaded);
    update();
    forever begin
      wait (active);
      #(step_ns);
      update();
    end
  end

endmodule
