`timescale 1ns / 1fs

// Directed testbench of kq_ctrl around a two-point ring model and an ideal loop
module kq_ctrl_tb;

  localparam real FREF = 125.0e6;
  localparam real STEP = 160.0e6;
  localparam real KV = 300.0e6;
  localparam real V_LO = 0.6;
  localparam real V_MID = 1.2;
  localparam real V_HI = 1.8;
  localparam real RAIL_LO = 0.5;
  localparam real RAIL_HI = 1.9;
  localparam real SLEW = 0.01;  // volts a 5 ns step

  localparam logic [2:0] CTRL = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] PUMP = 3'd3;
  localparam logic [2:0] COUNT = 3'd4;
  localparam logic [2:0] WINDOW = 3'd5;

  logic        rst_n = 1'b0;
  logic [2:0]  addr = 3'd0;

  `include "kq_ctrl_dut.svh"

  // ring model
  real band_mid[16];
  real band_gain[16];
  real vtune = V_MID;
  real detune = 0.0;

  function automatic int ratio_n();
    case (sel)
      2'b00:   return 24;
      2'b01:   return 28;
      default: return 32;
    endcase
  endfunction

  function automatic real ring_freq(real v);
    return (band_mid[band] + band_gain[band] * (v - V_MID)) * (1.0 + detune);
  endfunction

  function automatic real target_freq();
    return FREF * ratio_n();
  endfunction

  task automatic uniform_ring(real offset, real gain);
    for (int b = 0; b < 16; b++) begin
      band_mid[b]  = offset + b * STEP;
      band_gain[b] = gain;
    end
  endtask

  // target at band b's mid plus a fraction of a step, at ratio n
  task automatic place_target(int b, real fraction, int n, real gain);
    uniform_ring(FREF * n - (b + fraction) * STEP, gain);
  endtask

  // vtune: preset taps, else an ideal loop slewing to the target while the pump is on
  initial
    forever begin
      #5;
      if (preset_lo) vtune = V_LO;
      else if (preset_mid) vtune = V_MID;
      else if (preset_hi) vtune = V_HI;
      else if (code != 6'd0 && band_gain[band] != 0.0) begin
        real need;
        need = V_MID + (target_freq() - band_mid[band]) / band_gain[band];
        if (need < RAIL_LO) need = RAIL_LO;
        if (need > RAIL_HI) need = RAIL_HI;
        if (need > vtune + SLEW) vtune = vtune + SLEW;
        else if (need < vtune - SLEW) vtune = vtune - SLEW;
        else vtune = need;
      end
    end

  // feedback clock
  initial
    forever begin
      if (en !== 1'b1) begin
        fb = 1'b0;
        wait (en === 1'b1);
        #1.37;
      end
      if (ring_freq(vtune) > 1.0e6) #(0.5e9 * ratio_n() / ring_freq(vtune)) fb = ~fb;
      else #1 fb = 1'b0;
    end

  // monitors
  int failures = 0;
  int violations = 0;
  bit lock_seen = 1'b0;
  int lock_time = -1;
  int start_time = 0;
  int trims = 0;
  int band_changes = 0;
  logic preset_lo_last = 1'b0;
  logic [3:0] band_last = 4'd0;

  always @(posedge clk) begin
    if (rst_n) begin
      if (int'(preset_lo) + int'(preset_mid) + int'(preset_hi) > 1) violations++;
      if (lock && (band_err || trim_err)) violations++;
      if (code != 6'd0 && (preset_lo || preset_mid || preset_hi)) violations++;
      if (lock && !lock_seen) begin
        lock_seen = 1'b1;
        lock_time = int'($time) - start_time;
      end
    end
    if (preset_lo && !preset_lo_last) trims++;
    if (band != band_last) band_changes++;
    preset_lo_last = preset_lo;
    band_last = band;
  end

  // register access
  task automatic reg_read(logic [2:0] a, output logic [15:0] d);
    @(negedge clk);
    addr = a;
    #1 d = rdata;
  endtask

  task automatic check(string name, bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    detune = 0.0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  task automatic clear_monitors();
    lock_seen = 1'b0;
    lock_time = -1;
    trims = 0;
    band_changes = 0;
    violations = 0;
    start_time = int'($time);
  endtask

  // start the sequence and wait for lock, an error or the cycle limit
  task automatic run(logic [1:0] ratio, logic manual_mode, int cycles);
    reg_write(CTRL, {11'd0, 1'b0, manual_mode, ratio, 1'b1});
    start_time = int'($time);
    for (int i = 0; i < cycles && !lock && !band_err && !trim_err; i++) @(posedge clk);
  endtask

  task automatic wait_lock(logic level, int cycles);
    for (int i = 0; i < cycles && lock !== level; i++) @(posedge clk);
  endtask

  task automatic wait_busy(logic level, int cycles);
    for (int i = 0; i < cycles && busy !== level; i++) @(posedge clk);
  endtask

  task automatic report(string name, bit ok);
    logic [15:0] status;
    logic [15:0] count;
    reg_read(STATUS, status);
    reg_read(COUNT, count);
    check(name, ok && violations == 0);
    $display("case %s band=%0d code=%0d lock=%0d band_err=%0d trim_err=%0d busy=%0d loss=%0d restarts=%0d trims=%0d count=%0d lock_ns=%0d %s",
             name, band, code, lock, band_err, trim_err, busy, status[7], status[15:8], trims,
             count[11:0], lock_time, (ok && violations == 0) ? "pass" : "fail");
  endtask

  // auto run that must lock on an expected band with a code near the model's
  // The code is allowed 1.5 counts of error in the trim difference.
  task automatic expect_lock(string name, logic [1:0] ratio, int band_a, int band_b, int trims_expected);
    real delta;
    real constant;
    int  code_min;
    int  code_max;
    int  trim_length;
    bit  ok;
    logic [15:0] windows;
    reg_read(WINDOW, windows);
    trim_length = 64 << windows[3:2];
    clear_monitors();
    run(ratio, 1'b0, 5000);
    repeat (20) @(posedge clk);
    delta = trim_length * 1.2 * band_gain[band] / target_freq();
    constant = 1966.0 * trim_length / 512.0;
    code_min = int'(constant / (delta + 1.5));
    code_max = int'(constant / (delta - 1.5));
    ok = lock && !band_err && !trim_err && !busy && (int'(band) == band_a || int'(band) == band_b)
         && int'(code) >= code_min && int'(code) <= code_max && trims == trims_expected
         && !preset_lo && !preset_mid && !preset_hi && en;
    report(name, ok);
  endtask

  // auto run that must stop on a flag and never lock
  task automatic expect_stop(string name, logic [1:0] ratio, bit band_flag, int band_expected, int trims_expected);
    bit ok;
    clear_monitors();
    run(ratio, 1'b0, 5000);
    repeat (2500) @(posedge clk);
    ok = !lock_seen && band_err == band_flag && trim_err == !band_flag && !busy && code == 6'd0
         && preset_mid && !preset_lo && !preset_hi && en && int'(band) == band_expected
         && trims == trims_expected;
    report(name, ok);
  endtask

  logic [15:0] value;
  bit ok;

  initial begin
    uniform_ring(2.5e9, KV);
    reset_dut();

    // registers after reset
    ok = 1'b1;
    for (int a = 0; a < 8; a++) begin
      reg_read(3'(a), value);
      if (value !== ((a == 5) ? 16'h001d : 16'h0000)) ok = 1'b0;
    end
    reg_write(STATUS, 16'hffff);
    reg_write(COUNT, 16'hffff);
    reg_read(STATUS, value);
    if (value !== 16'h0000) ok = 1'b0;
    reg_read(COUNT, value);
    if (value !== 16'h0000) ok = 1'b0;
    reg_write(WINDOW, 16'hffff);
    reg_read(WINDOW, value);
    if (value !== 16'h003f) ok = 1'b0;
    reg_write(WINDOW, 16'h001d);
    ok = ok && !en && code == 6'd0 && !preset_lo && !preset_mid && !preset_hi && !busy;
    check("registers", ok);
    $display("case registers %s", ok ? "pass" : "fail");

    // ratio select
    ok = 1'b1;
    for (int r = 0; r < 4; r++) begin
      reg_write(CTRL, 16'(r << 1));
      reg_read(CTRL, value);
      if (value !== 16'(r << 1)) ok = 1'b0;
      if (sel !== ((r == 0) ? 2'b00 : (r == 1) ? 2'b01 : 2'b10)) ok = 1'b0;
      if (en) ok = 1'b0;
    end
    reg_write(CTRL, 16'h0010);
    reg_read(CTRL, value);
    if (value !== 16'h0010 || en) ok = 1'b0;
    check("ratio_select", ok);
    $display("case ratio_select %s", ok ? "pass" : "fail");

    // search ends on the nearer band; a host write to BAND during the search is ignored
    reset_dut();
    place_target(6, 0.1, 28, KV);
    fork
      expect_lock("search_0p1_band6_n28", 2'd1, 6, 6, 1);
      begin
        repeat (400) @(posedge clk);
        reg_write(BAND, 16'd3);
      end
    join
    reset_dut();
    place_target(9, 0.5, 24, KV);
    expect_lock("search_0p5_band9_n24", 2'd0, 9, 10, 1);
    reset_dut();
    place_target(10, 0.9, 32, KV);
    expect_lock("search_0p9_band10_n32", 2'd2, 11, 11, 1);
    reset_dut();
    place_target(12, 0.7, 28, KV);
    expect_lock("search_0p7_band12_n28", 2'd1, 13, 13, 1);
    reset_dut();
    place_target(3, 0.9, 32, KV);
    expect_lock("search_0p9_band3_ratio3", 2'd3, 4, 4, 1);

    // every probe high, band 0 counted
    reset_dut();
    place_target(0, 0.3, 24, KV);
    expect_lock("all_high_band0", 2'd0, 0, 0, 1);
    reset_dut();
    place_target(0, 0.7, 24, KV);
    expect_lock("all_high_band1", 2'd0, 1, 1, 1);

    // top band inside its reach
    reset_dut();
    place_target(15, 0.4, 32, KV);
    expect_lock("band15_in_reach", 2'd2, 15, 15, 1);

    // unreachable references, 1 % beyond the top and bottom bands
    reset_dut();
    uniform_ring(0.0, KV);
    for (int b = 0; b < 16; b++) band_mid[b] = FREF * 28 / 1.01 - 0.6 * KV - (15 - b) * STEP;
    expect_stop("unreachable_above_band15", 2'd1, 1'b1, 15, 1);
    reset_dut();
    for (int b = 0; b < 16; b++) band_mid[b] = FREF * 28 * 1.01 + 0.6 * KV + b * STEP;
    expect_stop("unreachable_below_band0", 2'd1, 1'b1, 0, 1);

    // reach test moves the band once: band 7 reaches 2 MHz past the target, band 8 150 MHz below
    // its mid, and band 7's own code would be out of range
    reset_dut();
    place_target(7, 50.0e6 / STEP, 24, KV);
    band_gain[7] = 52.0e6 / 0.6;
    band_gain[8] = 250.0e6;
    expect_lock("reach_move_up", 2'd0, 8, 8, 2);

    // neither neighbour reaches, so the second move is the opposite way
    reset_dut();
    place_target(7, 0.45, 24, KV);
    band_gain[7] = 100.0e6;
    band_gain[8] = 100.0e6;
    clear_monitors();
    run(2'd0, 1'b0, 5000);
    repeat (2500) @(posedge clk);
    ok = !lock_seen && band_err && !trim_err && !busy && code == 6'd0 && (band == 7 || band == 8)
         && trims == 2;
    report("reach_opposite_move", ok);

    // trim codes outside 16..63 and a falling gain
    reset_dut();
    place_target(6, 0.1, 28, 120.0e6);
    expect_stop("trim_code_high", 2'd1, 1'b0, 6, 1);
    reset_dut();
    place_target(6, 0.1, 28, 900.0e6);
    expect_stop("trim_code_low", 2'd1, 1'b0, 6, 1);
    reset_dut();
    place_target(6, 0.1, 28, -300.0e6);
    for (int b = 0; b < 16; b++) band_mid[b] = FREF * 28 - (6 - b) * STEP;
    expect_stop("trim_gain_negative", 2'd1, 1'b0, 6, 1);

    // loss by a frequency step, then by a slow drift of the running sum, then start clears both
    reset_dut();
    place_target(8, 0.2, 28, KV);
    expect_lock("before_loss", 2'd1, 8, 8, 1);
    clear_monitors();
    detune = 0.2;
    #400 detune = 0.0;
    wait_busy(1'b1, 200);
    wait_lock(1'b1, 5000);
    repeat (4) @(posedge clk);
    reg_read(STATUS, value);
    ok = value[7] && value[15:8] == 8'd1 && lock && band == 8 && trims == 1;
    report("loss_step_restart", ok);
    clear_monitors();
    detune = 1.0 / 256.0;
    wait_busy(1'b1, 5000);
    detune = 0.0;
    wait_lock(1'b1, 5000);
    repeat (4) @(posedge clk);
    reg_read(STATUS, value);
    ok = value[7] && value[15:8] == 8'd2 && lock && band == 8;
    report("loss_sum_restart", ok);
    clear_monitors();
    reg_write(CTRL, 16'h0003);
    reg_read(STATUS, value);
    ok = !value[7] && value[15:8] == 8'd0 && !value[0] && value[6];
    wait_lock(1'b1, 5000);
    repeat (4) @(posedge clk);
    reg_read(STATUS, value);
    ok = ok && !value[7] && value[15:8] == 8'd0 && lock;
    report("start_clears_loss", ok);

    // manual mode: band and code from the registers, no search, no presets
    reset_dut();
    place_target(9, 0.2, 28, KV);
    reg_write(BAND, 16'd9);
    reg_write(PUMP, 16'd33);
    clear_monitors();
    run(2'd1, 1'b1, 2000);
    repeat (20) @(posedge clk);
    reg_read(COUNT, value);
    ok = lock && band == 9 && code == 6'd33 && trims == 0 && band_changes == 0 && !busy
         && value[11:0] >= 12'd63 && value[11:0] <= 12'd65 && lock_time < 3000;
    report("manual_lock", ok);

    // manual band write that the loop cannot follow: loss, one restart, no relock
    reg_write(BAND, 16'd13);
    wait_lock(1'b0, 200);
    clear_monitors();
    repeat (1500) @(posedge clk);
    reg_read(STATUS, value);
    ok = !lock_seen && band == 13 && code == 6'd33 && value[7] && value[15:8] == 8'd1 && busy
         && !preset_lo && !preset_mid && !preset_hi;
    report("manual_loss", ok);

    // a ring 1/64 off reads 64 or 65 a window and must never lock
    reset_dut();
    place_target(9, 0.2, 28, KV);
    detune = 1.0 / 64.0;
    reg_write(BAND, 16'd9);
    reg_write(PUMP, 16'd33);
    clear_monitors();
    run(2'd1, 1'b1, 3000);
    repeat (20) @(posedge clk);
    ok = !lock_seen && busy && band == 9;
    report("manual_offset_1_64", ok);
    detune = 0.0;

    // other windows: search 64, trim 256, lock 32
    reset_dut();
    place_target(5, 0.8, 32, KV);
    reg_write(WINDOW, 16'h0008);
    expect_lock("windows_64_256_32", 2'd2, 6, 6, 1);
    reg_read(COUNT, value);
    ok = value[11:0] >= 12'd31 && value[11:0] <= 12'd33;
    report("windows_count_32", ok);

    $display("unit_failures = %0d", failures);
    $finish;
  end

  // hard stop by count of reference cycles
  initial begin
    repeat (400000) @(posedge clk);
    $display("FAIL time limit");
    $fatal(1);
  end

endmodule
