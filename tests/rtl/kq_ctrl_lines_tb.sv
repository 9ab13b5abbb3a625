`timescale 1ns / 1ps

// Lines to the analog over a calibration, a loss and restart, a restart by CTRL and a manual band
// write, around an ideal ring and loop
module kq_ctrl_lines_tb;

  localparam real FREF = 125.0e6;
  localparam real STEP = 160.0e6;
  localparam real KV = 300.0e6;

  logic        rst_n = 1'b1;
  logic [2:0]  addr = 3'd1;

  `include "kq_ctrl_dut.svh"

  // ring and loop
  real offset = 0.0;
  real vtune = 1.2;
  real detune = 0.0;

  function automatic int ratio_n();
    return (sel == 2'b00) ? 24 : (sel == 2'b01) ? 28 : 32;
  endfunction

  function automatic real ring_freq();
    return (offset + band * STEP + KV * (vtune - 1.2)) * (1.0 + detune);
  endfunction

  initial
    forever begin
      #5;
      if (preset_lo) vtune = 0.6;
      else if (preset_mid) vtune = 1.2;
      else if (preset_hi) vtune = 1.8;
      else if (code != 6'd0) begin
        real need;
        need = 1.2 + (FREF * ratio_n() - offset - band * STEP) / KV;
        if (need > vtune + 0.01) vtune += 0.01;
        else if (need < vtune - 0.01) vtune -= 0.01;
        else vtune = need;
      end
    end

  initial
    forever begin
      if (en !== 1'b1) begin
        fb = 1'b0;
        wait (en === 1'b1);
      end
      #(0.5e9 * ratio_n() / ring_freq()) fb = ~fb;
    end

  // line monitors: changes a cycle, counted between falling edges since the flops move on rising ones
  int total[8];
  int in_cycle[8];
  int glitches = 0;
  int off_edge = 0;
  int overlaps = 0;
  int bypass_misses = 0;
  int state_changes = 0;

  always @(en)         begin total[0]++; in_cycle[0]++; end
  always @(band)       begin total[1]++; in_cycle[1]++; end
  always @(code)       begin total[2]++; in_cycle[2]++; end
  always @(preset_lo)  begin total[3]++; in_cycle[3]++; end
  always @(preset_mid) begin total[4]++; in_cycle[4]++; end
  always @(preset_hi)  begin total[5]++; in_cycle[5]++; end
  always @(byp)        begin total[6]++; in_cycle[6]++; end
  always @(sel)        begin total[7]++; in_cycle[7]++; end

  always @(en, band, code, preset_lo, preset_mid, preset_hi, byp, sel)
    if (rst_n && $time % 8 != 4) off_edge++;

  always @(dut.seq.state) state_changes++;

  // taps and pump: never two at once, and a full cycle with none on before the next turns on
  time quiet_since = 0;
  logic [3:0] sources_last = 4'b0000;

  always @(preset_lo, preset_mid, preset_hi, code) begin
    logic [3:0] sources;
    sources = {code != 6'd0, preset_hi, preset_mid, preset_lo};
    if ($countones(sources) > 1) overlaps++;
    if (sources_last != 4'b0000 && sources != 4'b0000 && sources != sources_last) overlaps++;
    if (sources_last == 4'b0000 && sources != 4'b0000 && $time - quiet_since < 8 && quiet_since != 0)
      overlaps++;
    if (sources == 4'b0000 && sources_last != 4'b0000) quiet_since = $time;
    sources_last = sources;
  end

  // byp: closed while en is low, at every band move and for 64 cycles after either, and never
  // closed with the pump on
  int closed_cycles = 0;
  int shortest_hold = 1000000;
  bit hold_due = 1'b0;
  logic en_last = 1'b0;
  logic [3:0] band_last = 4'd0;

  always @(negedge clk) begin
    for (int k = 0; k < 8; k++) begin
      if (in_cycle[k] > 1) glitches++;
      in_cycle[k] = 0;
    end
    if (rst_n) begin
      if (!en && !byp) bypass_misses++;
      if (band != band_last && !byp) bypass_misses++;
      if ((en && !en_last) || band != band_last) begin
        hold_due = 1'b1;
        closed_cycles = 0;
      end
      if (byp) closed_cycles++;
      else if (hold_due) begin
        if (closed_cycles < shortest_hold) shortest_hold = closed_cycles;
        hold_due = 1'b0;
      end
      if (code != 6'd0 && byp) bypass_misses++;
    end
    en_last = en;
    band_last = band;
  end

  task automatic put(logic [2:0] address, logic [15:0] data);
    reg_write(address, data);
    addr = 3'd1;
  endtask

  task automatic wait_lock(int cycles);
    for (int i = 0; i < cycles && lock !== 1'b1; i++) @(posedge clk);
  endtask

  int locks = 0;
  always @(posedge lock) locks++;

  initial begin
    // reset asserts after time zero so that the asynchronous resets see an edge
    offset = FREF * 28 - 8.3 * STEP;
    #10 rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // calibration at N = 28
    put(3'd0, 16'h0003);
    wait_lock(5000);

    // loss by a frequency step, restart and relock
    repeat (200) @(posedge clk);
    detune = 0.2;
    #400 detune = 0.0;
    wait (busy === 1'b1);
    wait_lock(5000);

    // restart by CTRL at N = 32
    repeat (200) @(posedge clk);
    offset = FREF * 32 - 8.3 * STEP;
    put(3'd0, 16'h0005);
    wait (lock === 1'b0);
    wait_lock(5000);

    // manual mode, then a band write in lock
    repeat (200) @(posedge clk);
    put(3'd3, 16'd30);
    put(3'd0, 16'h000d);
    wait (lock === 1'b0);
    wait_lock(1000);
    repeat (100) @(posedge clk);
    put(3'd2, 16'(band + 1));
    repeat (100) @(posedge clk);
    wait_lock(1000);
    repeat (100) @(posedge clk);

    $display("locks = %0d", locks);
    $display("state_changes = %0d", state_changes);
    $display("transitions en %0d band %0d code %0d preset_lo %0d preset_mid %0d preset_hi %0d byp %0d sel %0d",
             total[0], total[1], total[2], total[3], total[4], total[5], total[6], total[7]);
    $display("glitches = %0d", glitches);
    $display("off_edge = %0d", off_edge);
    $display("overlaps = %0d", overlaps);
    $display("bypass_misses = %0d", bypass_misses);
    $display("shortest_hold = %0d", shortest_hold);
    $finish;
  end

  initial begin
    repeat (100000) @(posedge clk);
    $display("FAIL time limit");
    $fatal(1);
  end

endmodule
