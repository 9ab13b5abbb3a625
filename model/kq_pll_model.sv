`timescale 1ns / 1fs

// Closed loop of the real-number models around kq_ctrl, writing a text trace
module kq_pll_model;

  // run settings
  real  fref;
  real  phase_step_ns;
  real  phase_step_at_ns;
  real  phase_step_after_lock_ns;
  real  kick_v;
  int   kicks = 0;
  real  jump_fref;
  real  jump_after_lock_ns;
  int   restart_ratio;
  real  restart_after_lock_ns;
  real  stop_ns;
  real  hold_ns;
  int   stop_locks;
  int   ratio;
  int   manual;
  int   manual_band;
  int   manual_code;
  int   window;
  real  vtune_low;
  real  vtune_high;
  string trace_path;
  int   trace;
  logic loaded = 1'b0;

  // nets
  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        fb;
  logic [2:0]  addr = 3'd1;
  logic        write = 1'b0;
  logic [15:0] wdata = 16'd0;
  logic [15:0] rdata;
  logic        en;
  logic [3:0]  band;
  logic [5:0]  code;
  logic        preset_lo, preset_mid, preset_hi;
  logic        byp;
  logic [1:0]  sel;
  logic        lock, band_err, trim_err, busy;
  logic        up, dn;
  logic        ring_out;
  logic        filter_active;
  real         pump_current;
  real         preset_level;
  real         preset_conductance;
  real         vtune;
  real         vc1;
  real         vtune_slope;
  real         vtune_updated_ns;

  int   failures = 0;
  bit   done = 1'b0;
  int   locks = 0;
  real  first_lock_ns = -1.0;
  real  last_lock_ns = -1.0;
  real  stopped_ns = -1.0;

  kq_ctrl ctrl (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .fb        (fb),
      .addr      (addr),
      .write     (write),
      .wdata     (wdata),
      .rdata     (rdata),
      .en        (en),
      .band      (band),
      .code      (code),
      .preset_lo (preset_lo),
      .preset_mid(preset_mid),
      .preset_hi (preset_hi),
      .byp       (byp),
      .sel       (sel),
      .lock      (lock),
      .band_err  (band_err),
      .trim_err  (trim_err),
      .busy      (busy)
  );

  kq_pfd_model pfd (
      .ref_in(ref_clk),
      .fb    (fb),
      .up    (up),
      .dn    (dn)
  );

  kq_pump_model pump (
      .up     (up),
      .dn     (dn),
      .code   (code),
      .vtune  (vtune),
      .current(pump_current)
  );

  kq_vpreset_model preset (
      .lo         (preset_lo),
      .mid        (preset_mid),
      .hi         (preset_hi),
      .level      (preset_level),
      .conductance(preset_conductance)
  );

  kq_filter_model filter (
      .current           (pump_current),
      .preset_level      (preset_level),
      .preset_conductance(preset_conductance),
      .kick_v            (kick_v),
      .kicks             (kicks),
      .vtune             (vtune),
      .vc1               (vc1),
      .slope             (vtune_slope),
      .updated_ns        (vtune_updated_ns),
      .active            (filter_active)
  );

  kq_ring_model #(
      .DIVIDE(4)
  ) ring (
      .en     (en),
      .byp    (byp),
      .band   (band),
      .vtune  (vtune),
      .vtune_slope     (vtune_slope),
      .vtune_updated_ns(vtune_updated_ns),
      .active (filter_active),
      .pump_on(code != 6'd0),
      .out    (ring_out)
  );

  kq_divider_model #(
      .PRESCALE(4)
  ) divider (
      .in (ring_out),
      .sel(sel),
      .fb (fb)
  );

  // settings
  initial begin
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "kq_pll_model: no +trace=FILE given");
    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "kq_pll_model: cannot write %s", trace_path);
    fref                     = kq_model_pkg::value("run_fref");
    phase_step_ns            = kq_model_pkg::value("run_phase_step") * 1e9;
    phase_step_at_ns         = kq_model_pkg::value("run_phase_step_at") * 1e9;
    phase_step_after_lock_ns = kq_model_pkg::value("run_phase_step_after_lock") * 1e9;
    kick_v                   = kq_model_pkg::value("run_kick");
    jump_fref                = kq_model_pkg::value("run_jump_fref");
    jump_after_lock_ns       = kq_model_pkg::value("run_jump_after_lock") * 1e9;
    restart_ratio            = kq_model_pkg::count("run_restart_ratio");
    restart_after_lock_ns    = kq_model_pkg::value("run_restart_after_lock") * 1e9;
    stop_ns                  = kq_model_pkg::value("run_stop") * 1e9;
    hold_ns                  = kq_model_pkg::value("run_hold") * 1e9;
    stop_locks               = kq_model_pkg::count("run_stop_locks");
    ratio                    = kq_model_pkg::count("run_ratio");
    manual                   = kq_model_pkg::count("run_manual");
    manual_band              = kq_model_pkg::count("run_band");
    manual_code              = kq_model_pkg::count("run_code");
    window                   = kq_model_pkg::count("run_window");
    vtune_low  = kq_model_pkg::value("ring_vtune", 0);
    vtune_high = kq_model_pkg::value("ring_vtune", kq_model_pkg::count("ring_points") - 1);
    if (fref <= 0.0) $fatal(1, "kq_pll_model: reference frequency must be positive");
    $fdisplay(trace, "H fref_hz %0.9e", fref);
    $fdisplay(trace, "H ratio %0d", ratio);
    $fdisplay(trace, "H manual %0d", manual);
    $fdisplay(trace, "H step_s %0.6e", kq_model_pkg::value("step_s"));
    $fdisplay(trace, "H kvco_override %0.6e", kq_model_pkg::value("kvco_override"));
    loaded = 1'b1;
  end

  // Reference source. Edge times are kept as absolute times so that a long run does not drift.
  initial begin : reference
    real period_ns;
    real base_ns;
    real next_ns;
    real step_at_ns;
    int  cycle;
    bit  stepped;
    bit  jumped;
    wait (loaded);
    period_ns = 1e9 / fref;
    base_ns   = period_ns;
    cycle     = 0;
    stepped   = 1'b0;
    jumped    = 1'b0;
    next_ns   = base_ns;
    forever begin
      #(next_ns - $realtime);
      ref_clk = 1'b1;
      if (!done) $fdisplay(trace, "R %0.6f %0.9f", $realtime, vtune);
      #(0.5 * period_ns);
      ref_clk = 1'b0;

      cycle++;
      next_ns = base_ns + cycle * period_ns;

      if (!jumped && jump_fref > 0.0 && first_lock_ns >= 0.0
          && next_ns >= first_lock_ns + jump_after_lock_ns) begin
        jumped    = 1'b1;
        base_ns   = next_ns - period_ns;
        period_ns = 1e9 / jump_fref;
        cycle     = 1;
        next_ns   = base_ns + period_ns;
        $fdisplay(trace, "J %0.6f %0.9e", next_ns, jump_fref);
      end

      step_at_ns = phase_step_at_ns;
      if (step_at_ns < 0.0 && phase_step_after_lock_ns >= 0.0 && first_lock_ns >= 0.0)
        step_at_ns = first_lock_ns + phase_step_after_lock_ns;
      if (!stepped && phase_step_ns != 0.0 && step_at_ns >= 0.0 && next_ns >= step_at_ns) begin
        stepped = 1'b1;
        base_ns += phase_step_ns;
        next_ns += phase_step_ns;
        $fdisplay(trace, "P %0.6f %0.6f", next_ns, phase_step_ns);

        // the filter kick goes with the step, half a period ahead of the stepped edge
        if (kick_v != 0.0) begin
          kicks++;
          $fdisplay(trace, "K %0.6f %0.9f", $realtime, kick_v);
        end
      end
    end
  end

  // feedback edges at the detector
  always @(posedge fb) if (!done) $fdisplay(trace, "F %0.6f", $realtime);

  // status on every change
  always @(lock, band_err, trim_err, busy, band, code, en, preset_lo, preset_mid, preset_hi, sel,
           byp, rdata, rst_n)
    if (loaded && !done && rst_n === 1'b1 && addr == 3'd1)
      $fdisplay(trace, "S %0.6f %b %b %b %b %b %0d %0d %0d %b %b%b%b %0d %b", $realtime, lock, band_err,
                trim_err, busy, rdata[7], rdata[15:8], band, code, en, preset_lo, preset_mid,
                preset_hi, sel, byp);

  // register writes, set up on the falling edge
  task automatic write_register(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    wdata = 16'd0;
    addr  = 3'd1;
  endtask

  // Reset is driven from unknown to low so that the asynchronous resets see an edge.
  initial begin : bus
    rst_n = 1'b0;
    wait (loaded);
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);
    if (window >= 0) write_register(3'd5, 16'(window));
    if (manual != 0) begin
      write_register(3'd2, 16'(manual_band));
      write_register(3'd3, 16'(manual_code));
    end
    @(negedge ref_clk);
    $fdisplay(trace, "W %0.6f", $realtime);
    write_register(3'd0, 16'((ratio << 1) | (manual << 3) | 1));

    // restart by CTRL at another ratio, once, after the first lock
    if (restart_ratio >= 0) begin
      wait (first_lock_ns >= 0.0);
      #(first_lock_ns + restart_after_lock_ns - $realtime);
      write_register(3'd0, 16'((restart_ratio << 1) | (manual << 3) | 1));
    end
  end

  // Checks. Lock may stay asserted with vtune out of range while the detector counts its way to a
  // loss, so that counts as a failure only when vtune is already out of range as lock rises or when
  // it stays out of range in lock for OUT_OF_RANGE_CYCLES.
  localparam int OUT_OF_RANGE_CYCLES = 512;
  int  out_of_range = 0;
  bit  lock_seen = 1'b0;

  always @(posedge ref_clk) begin
    if (lock === 1'b1 && (band_err !== 1'b0 || trim_err !== 1'b0)) begin
      failures++;
      if (!done) $fdisplay(trace, "A %0.6f lock claimed with an error flag", $realtime);
      $display("ASSERT %0.6f kq_pll_model: lock claimed with an error flag", $realtime);
    end
    if (lock === 1'b1 && (vtune < vtune_low || vtune > vtune_high)) begin
      out_of_range++;
      if (!lock_seen || out_of_range == OUT_OF_RANGE_CYCLES) begin
        failures++;
        if (!done) $fdisplay(trace, "A %0.6f vtune %0.4f V outside the control range in lock", $realtime, vtune);
        $display("ASSERT %0.6f kq_pll_model: vtune %0.4f V outside the control range in lock",
                 $realtime, vtune);
      end
    end else begin
      out_of_range = 0;
    end
    lock_seen = (lock === 1'b1);
  end

  // The search and the trim count 0.3 us after a band move, by which time the band current must be
  // within UNSETTLED_FRACTION of its band. Half a count of the 512-cycle trim window is 0.1 %.
  localparam real UNSETTLED_FRACTION = 1e-3;

  always @(ctrl.seq.state)
    if (loaded && !done && (ctrl.seq.state == ctrl.seq.SEARCH_COUNT || ctrl.seq.state == ctrl.seq.TRIM_COUNT))
      begin : count_start
        real left;
        left = ring.tail_fraction($realtime);
        if (left > UNSETTLED_FRACTION || left < -UNSETTLED_FRACTION) begin
          failures++;
          $fdisplay(trace, "A %0.6f band current %0.4f %% off its band as a count starts", $realtime, 100.0 * left);
          $display("ASSERT %0.6f kq_pll_model: band current %0.4f %% off its band as a count starts",
                   $realtime, 100.0 * left);
        end
      end

  // end of run: after the wanted number of locks and the hold, after an error stop and the hold,
  // or at the time limit
  always @(posedge lock) begin
    locks++;
    if (first_lock_ns < 0.0) first_lock_ns = $realtime;
    last_lock_ns = $realtime;
  end

  always @(negedge busy)
    if (band_err || trim_err) stopped_ns = $realtime;

  initial begin : finish
    int total;
    wait (loaded);
    forever begin
      #(1e9 / fref);
      if ($realtime >= stop_ns
          || (stop_locks > 0 && locks >= stop_locks && $realtime >= last_lock_ns + hold_ns)
          || (stopped_ns >= 0.0 && $realtime >= stopped_ns + hold_ns)) begin
        total = failures + ring.failures + filter.failures + pump.failures + preset.failures
              + divider.failures;
        $fdisplay(trace, "E %0.6f %0d", $realtime, total);
        done = 1'b1;
        $fclose(trace);
        $display("kq_pll_model: end at %0.3f ns, %0d assertion failures", $realtime, total);
        $finish;
      end
    end
  end

endmodule
