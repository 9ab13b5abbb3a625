`timescale 1ns / 1fs

// Charge pump, real-number model: UP and DN currents bilinear in code and vtune
module kq_pump_model (
    input  logic       up,
    input  logic       dn,
    input  logic [5:0] code,
    input  real        vtune,
    output real        current
);

  localparam int MAX_POINTS = 8;

  int  codes;
  int  points;
  real code_at[MAX_POINTS];
  real points_v[MAX_POINTS];
  real up_a[MAX_POINTS][MAX_POINTS];
  real dn_a[MAX_POINTS][MAX_POINTS];
  real offset_c;
  real reset_s;
  int  failures = 0;
  logic loaded = 1'b0;

  initial begin
    current = 0.0;
    codes  = kq_model_pkg::count("pump_codes");
    points = kq_model_pkg::count("pump_points");
    if (codes < 2 || codes > MAX_POINTS || points < 2 || points > MAX_POINTS)
      $fatal(1, "kq_pump_model: table of %0d codes by %0d points", codes, points);
    for (int c = 0; c < codes; c++) code_at[c] = kq_model_pkg::value("pump_code", c);
    for (int k = 0; k < points; k++) points_v[k] = kq_model_pkg::value("pump_vtune", k);
    for (int c = 0; c < codes; c++)
      for (int k = 0; k < points; k++) begin
        up_a[c][k] = kq_model_pkg::value("pump_up", c, k);
        dn_a[c][k] = kq_model_pkg::value("pump_dn", c, k);
      end
    offset_c = kq_model_pkg::value("pump_offset");
    reset_s  = kq_model_pkg::value("pfd_reset");
    if (reset_s <= 0.0) $fatal(1, "kq_pump_model: reset pulse must be positive");
    loaded = 1'b1;
  end

  // Bilinear in the table, extended linearly in code. Past the table's vtune ends the source
  // that pushes further out fades to zero over half the table's span, standing in for its
  // running out of headroom; the other side holds its end value.
  function real lookup(bit source, real c, real v);
    int  i, k;
    real u, s, low, high, span, fade;
    i = 0;
    while (i < codes - 2 && c > code_at[i+1]) i++;
    u = (c - code_at[i]) / (code_at[i+1] - code_at[i]);
    span = points_v[points-1] - points_v[0];
    fade = 1.0;
    if (source && v > points_v[points-1]) fade = 1.0 - (v - points_v[points-1]) / (0.5*span);
    if (!source && v < points_v[0]) fade = 1.0 - (points_v[0] - v) / (0.5*span);
    if (fade < 0.0) fade = 0.0;
    if (v < points_v[0]) v = points_v[0];
    if (v > points_v[points-1]) v = points_v[points-1];
    k = 0;
    while (k < points - 2 && v > points_v[k+1]) k++;
    s = (v - points_v[k]) / (points_v[k+1] - points_v[k]);
    if (source) begin
      low  = (1.0-s)*up_a[i][k] + s*up_a[i][k+1];
      high = (1.0-s)*up_a[i+1][k] + s*up_a[i+1][k+1];
    end else begin
      low  = (1.0-s)*dn_a[i][k] + s*dn_a[i][k+1];
      high = (1.0-s)*dn_a[i+1][k] + s*dn_a[i+1][k+1];
    end
    return fade * ((1.0-u)*low + u*high);
  endfunction

  // During the reset pulse both sources are on, and the net current is the measured offset
  // charge spread over the pulse.
  always @(up, dn, code, vtune) begin
    if (!loaded) wait (loaded);
    if (code == 6'd0 || $isunknown(code) || !(up || dn)) current = 0.0;
    else if (up && dn) current = offset_c / reset_s;
    else if (up) current = lookup(1'b1, real'(code), vtune);
    else current = -lookup(1'b0, real'(code), vtune);
  end

  // checks
  always @(code)
    if (!$isunknown(code) && code != 6'd0 && code < 6'd16) begin
      failures++;
      $display("ASSERT %0.6f kq_pump_model: code %0d outside 0 and 16 to 63", $realtime, code);
    end

endmodule
