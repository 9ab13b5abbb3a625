`timescale 1ns / 1ps

// Start-up sequencer. After start it enables the ring at mid vtune, searches the band by counting fb
// against reference windows, trims the pump from the count difference between the lo and hi preset
// taps, checks that the target lies inside that band's reach, then hands vtune to the pump and runs
// the lock detector. In manual mode the band and pump code come from the registers and only the lock
// detector runs. Every line to the analog leaves from a flop, and the switch across the tail filter's
// resistor (byp) is closed whenever the band can move and opens before the pump starts.
module kq_ctrl_seq #(
    parameter int TRIM_CONSTANT = 1966
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        manual,
    input  logic [1:0]  search_window,
    input  logic [1:0]  trim_window,
    input  logic [1:0]  lock_window,
    input  logic        band_write,
    input  logic [3:0]  band_data,
    input  logic        code_write,
    input  logic [5:0]  code_data,
    input  logic [11:0] fb_count,
    output logic [3:0]  band,
    output logic [5:0]  code,
    output logic [5:0]  pump_code,
    output logic        en,
    output logic        preset_lo,
    output logic        preset_mid,
    output logic        preset_hi,
    output logic        byp,
    output logic        busy,
    output logic        lock,
    output logic        band_err,
    output logic        trim_err,
    output logic        loss,
    output logic [7:0]  restarts,
    output logic [11:0] window_count
);

  // 1 us of start-up and 0.3 us of settling at 125 MHz. A new preset tap turns on two cycles after
  // its state begins (output flop and break cycle), so the settling count carries those two.
  localparam logic [9:0] WARMUP_CYCLES = 10'd125;
  localparam logic [9:0] SETTLE_CYCLES = 10'd40;
  // byp held closed 0.5 us after the power-down releases, a start or a band write
  localparam logic [6:0] BYPASS_CYCLES = 7'd64;
  localparam int DIVIDER_WIDTH = 18;

  typedef enum logic [3:0] {
    IDLE,
    WARMUP,
    SEARCH_SETTLE,
    SEARCH_COUNT,
    TRIM_SETTLE,
    TRIM_COUNT,
    TRIM_CHECK,
    TRIM_DIVIDE,
    HANDOFF,
    TRACK,
    STOPPED
  } state_t;

  typedef enum logic [1:0] {
    MOVE_NONE,
    MOVE_UP,
    MOVE_DOWN
  } move_t;

  state_t state;
  move_t  last_move;
  logic   calibrating;
  logic   power_down;
  logic   band_written;

  logic        manual_run;
  logic [9:0]  timer;
  logic [11:0] mark;
  logic [11:0] window_raw;

  logic [3:0]  search_base;
  logic [1:0]  search_bit;
  logic        zero_probe;
  logic        have_low;
  logic        have_high;
  logic [11:0] count_low;
  logic [11:0] count_high;

  logic        trim_hi;
  logic [11:0] trim_count_lo;
  logic [11:0] trim_count_hi;

  logic signed [3:0] lock_sum;
  logic [1:0]  lock_passes;

  // window lengths, which are also the target counts
  logic [9:0]  search_length;
  logic [9:0]  trim_length;
  logic [9:0]  lock_length;

  assign search_length = 10'd64 << search_window;
  assign trim_length   = 10'd64 << trim_window;
  assign lock_length   = 10'd32 << lock_window;

  assign window_raw = fb_count - mark;

  // search step
  logic        probe_high;
  logic [3:0]  kept_band;
  logic [11:0] low_next;
  logic [11:0] high_next;
  logic        have_low_next;
  logic        have_high_next;
  logic        upper_nearer;
  logic        zero_upper_nearer;

  assign probe_high     = window_raw > {2'b00, search_length};
  assign kept_band      = probe_high ? search_base : band;
  assign low_next       = probe_high ? count_low : window_raw;
  assign high_next      = probe_high ? window_raw : count_high;
  assign have_low_next  = have_low || !probe_high;
  assign have_high_next = have_high || probe_high;

  // Ties go to the lower band.
  assign upper_nearer      = (high_next - {2'b00, search_length}) < ({2'b00, search_length} - low_next);
  assign zero_upper_nearer = (count_high - {2'b00, search_length}) < ({2'b00, search_length} - window_raw);

  // trim and reach test
  logic signed [12:0] trim_delta;
  logic               target_above;
  logic               target_below;
  logic [DIVIDER_WIDTH-1:0] divider_dividend;
  logic [DIVIDER_WIDTH-1:0] divider_divisor;
  logic [DIVIDER_WIDTH-1:0] divider_quotient;
  logic                     divider_start;
  logic                     divider_done;

  assign trim_delta   = $signed({1'b0, trim_count_hi}) - $signed({1'b0, trim_count_lo});
  assign target_above = {2'b00, trim_length} + 12'd2 > trim_count_hi;
  assign target_below = trim_count_lo + 12'd2 > {2'b00, trim_length};

  // code = round(TRIM_CONSTANT * trim_length / 512 / delta), kept exact as (K << t + 4 delta) / (8 delta)
  assign divider_dividend = (DIVIDER_WIDTH'(TRIM_CONSTANT) << trim_window)
                            + (DIVIDER_WIDTH'(trim_delta[11:0]) << 2);
  assign divider_divisor  = DIVIDER_WIDTH'(trim_delta[11:0]) << 3;
  assign divider_start    = state == TRIM_CHECK && trim_delta > 0 && !target_above && !target_below;

  kq_ctrl_divider #(
      .WIDTH(DIVIDER_WIDTH)
  ) divider (
      .clk     (clk),
      .rst_n   (rst_n),
      .start   (divider_start),
      .dividend(divider_dividend),
      .divisor (divider_divisor),
      .done    (divider_done),
      .quotient(divider_quotient)
  );

  // lock detector
  logic signed [12:0] lock_error;
  logic signed [12:0] lock_sum_next;
  logic               window_good;
  logic               window_lost;

  assign lock_error    = $signed({1'b0, window_raw}) - $signed({3'b000, lock_length});
  assign lock_sum_next = lock_error + 13'(lock_sum);
  assign window_good   = lock_error >= -13'sd1 && lock_error <= 13'sd1
                         && lock_sum_next >= -13'sd1 && lock_sum_next <= 13'sd1;
  assign window_lost   = lock_error >= 13'sd4 || lock_error <= -13'sd4
                         || lock_sum_next >= 13'sd4 || lock_sum_next <= -13'sd4;

  // sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      last_move     <= MOVE_NONE;
      manual_run    <= 1'b0;
      timer         <= 10'd0;
      mark          <= 12'd0;
      window_count  <= 12'd0;
      band          <= 4'd0;
      code          <= 6'd0;
      search_base   <= 4'd0;
      search_bit    <= 2'd0;
      zero_probe    <= 1'b0;
      have_low      <= 1'b0;
      have_high     <= 1'b0;
      count_low     <= 12'd0;
      count_high    <= 12'd0;
      trim_hi       <= 1'b0;
      trim_count_lo <= 12'd0;
      trim_count_hi <= 12'd0;
      lock_sum      <= 4'sd0;
      lock_passes   <= 2'd0;
      lock          <= 1'b0;
      band_err      <= 1'b0;
      trim_err      <= 1'b0;
      loss          <= 1'b0;
      restarts      <= 8'd0;
    end else begin
      if (timer != 10'd0) timer <= timer - 10'd1;

      // host writes to BAND and PUMP wait until calibration is over
      if (band_written) band <= band_data;
      if (code_write && !calibrating) code <= code_data;

      if (start) begin
        manual_run  <= manual;
        band_err    <= 1'b0;
        trim_err    <= 1'b0;
        lock        <= 1'b0;
        loss        <= 1'b0;
        restarts    <= 8'd0;
        lock_sum    <= 4'sd0;
        lock_passes <= 2'd0;
        mark        <= fb_count;
        if (manual) begin
          state <= TRACK;
          timer <= lock_length - 10'd1;
        end else begin
          state <= WARMUP;
          timer <= WARMUP_CYCLES - 10'd1;
        end
      end else begin
        case (state)
          WARMUP:
            if (timer == 10'd0) begin
              state       <= SEARCH_SETTLE;
              timer       <= SETTLE_CYCLES - 10'd1;
              band        <= 4'b1000;
              search_base <= 4'd0;
              search_bit  <= 2'd3;
              zero_probe  <= 1'b0;
              have_low    <= 1'b0;
              have_high   <= 1'b0;
            end

          SEARCH_SETTLE:
            if (timer == 10'd0) begin
              state <= SEARCH_COUNT;
              timer <= search_length - 10'd1;
              mark  <= fb_count;
            end

          SEARCH_COUNT:
            if (timer == 10'd0) begin
              window_count <= window_raw;
              count_low    <= low_next;
              count_high   <= high_next;
              have_low     <= have_low_next;
              have_high    <= have_high_next;
              search_base  <= kept_band;

              if (zero_probe) begin
                // Band 0 stays when it reads high too, and the reach test then flags the target.
                band      <= (!probe_high && zero_upper_nearer) ? 4'd1 : 4'd0;
                state     <= TRIM_SETTLE;
                timer     <= SETTLE_CYCLES - 10'd1;
                trim_hi   <= 1'b0;
                last_move <= MOVE_NONE;
              end else if (search_bit != 2'd0) begin
                band       <= kept_band | (4'd1 << (search_bit - 2'd1));
                search_bit <= search_bit - 2'd1;
                state      <= SEARCH_SETTLE;
                timer      <= SETTLE_CYCLES - 10'd1;
              end else if (!have_low_next) begin
                // every probe read high, so count band 0 too
                band       <= 4'd0;
                zero_probe <= 1'b1;
                state      <= SEARCH_SETTLE;
                timer      <= SETTLE_CYCLES - 10'd1;
              end else begin
                // The band above kept_band was the last probe that read high.
                band      <= (have_high_next && upper_nearer) ? kept_band + 4'd1 : kept_band;
                state     <= TRIM_SETTLE;
                timer     <= SETTLE_CYCLES - 10'd1;
                trim_hi   <= 1'b0;
                last_move <= MOVE_NONE;
              end
            end

          TRIM_SETTLE:
            if (timer == 10'd0) begin
              state <= TRIM_COUNT;
              timer <= trim_length - 10'd1;
              mark  <= fb_count;
            end

          TRIM_COUNT:
            if (timer == 10'd0) begin
              window_count <= window_raw;
              if (!trim_hi) begin
                trim_count_lo <= window_raw;
                trim_hi       <= 1'b1;
                state         <= TRIM_SETTLE;
                timer         <= SETTLE_CYCLES - 10'd1;
              end else begin
                trim_count_hi <= window_raw;
                state         <= TRIM_CHECK;
              end
            end

          TRIM_CHECK:
            if (trim_delta <= 0) begin
              trim_err <= 1'b1;
              state    <= STOPPED;
            end else if (target_above) begin
              if (band == 4'd15 || last_move == MOVE_DOWN) begin
                band_err <= 1'b1;
                state    <= STOPPED;
              end else begin
                band      <= band + 4'd1;
                last_move <= MOVE_UP;
                trim_hi   <= 1'b0;
                state     <= TRIM_SETTLE;
                timer     <= SETTLE_CYCLES - 10'd1;
              end
            end else if (target_below) begin
              if (band == 4'd0 || last_move == MOVE_UP) begin
                band_err <= 1'b1;
                state    <= STOPPED;
              end else begin
                band      <= band - 4'd1;
                last_move <= MOVE_DOWN;
                trim_hi   <= 1'b0;
                state     <= TRIM_SETTLE;
                timer     <= SETTLE_CYCLES - 10'd1;
              end
            end else begin
              state <= TRIM_DIVIDE;
            end

          TRIM_DIVIDE:
            if (divider_done) begin
              if (divider_quotient < DIVIDER_WIDTH'(16) || divider_quotient > DIVIDER_WIDTH'(63)) begin
                trim_err <= 1'b1;
                state    <= STOPPED;
              end else begin
                code  <= divider_quotient[5:0];
                state <= HANDOFF;
                timer <= SETTLE_CYCLES - 10'd1;
              end
            end

          HANDOFF:
            if (timer == 10'd0) begin
              state       <= TRACK;
              timer       <= lock_length - 10'd1;
              mark        <= fb_count;
              lock_sum    <= 4'sd0;
              lock_passes <= 2'd0;
            end

          TRACK:
            if (timer == 10'd0) begin
              window_count <= window_raw;
              mark         <= fb_count;
              timer        <= lock_length - 10'd1;
              if (!lock) begin
                if (window_good) begin
                  lock_sum    <= lock_sum_next[3:0];
                  lock_passes <= lock_passes + 2'd1;
                  if (lock_passes == 2'd2) lock <= 1'b1;
                end else begin
                  lock_sum    <= 4'sd0;
                  lock_passes <= 2'd0;
                end
              end else if (window_lost) begin
                lock        <= 1'b0;
                loss        <= 1'b1;
                restarts    <= (restarts == 8'hff) ? restarts : restarts + 8'd1;
                lock_sum    <= 4'sd0;
                lock_passes <= 2'd0;
                if (!manual_run) begin
                  state <= WARMUP;
                  timer <= WARMUP_CYCLES - 10'd1;
                end
              end else begin
                lock_sum <= lock_sum_next[3:0];
              end
            end

          default: ;
        endcase
      end
    end

  // outputs by state
  logic [2:0] preset_want;

  always_comb begin
    calibrating = 1'b0;
    preset_want = 3'b000;
    case (state)
      WARMUP, SEARCH_SETTLE, SEARCH_COUNT, TRIM_CHECK, TRIM_DIVIDE, HANDOFF: begin
        calibrating = 1'b1;
        preset_want = 3'b010;
      end
      TRIM_SETTLE, TRIM_COUNT: begin
        calibrating = 1'b1;
        preset_want = trim_hi ? 3'b100 : 3'b001;
      end
      STOPPED: preset_want = 3'b010;
      default: ;
    endcase
  end

  assign busy = calibrating || (state == TRACK && !lock);

  // power-down, where standby will join
  assign power_down   = state == IDLE;
  assign band_written = band_write && !calibrating;

  // lines to the analog
  // A preset tap turns on only after a cycle with no tap on and the pump off, and the pump only
  // after a cycle with no tap on, so two taps never short the ladder and the pump never fights it.
  // The pump starts a cycle after byp opens and stops on the edge that closes it, so the switch's
  // opening step lands before the loop runs, in manual mode too.
  logic [2:0] preset_line;
  logic [6:0] bypass_hold;
  logic       byp_next;

  // The write strobe closes the switch on the same edge as the band moves.
  assign byp_next = power_down || start || band_written || state != TRACK || bypass_hold != 7'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en          <= 1'b0;
      preset_line <= 3'b000;
      pump_code   <= 6'd0;
      byp         <= 1'b1;
      bypass_hold <= BYPASS_CYCLES;
    end else begin
      en <= !power_down;

      if (preset_line != preset_want)
        preset_line <= (preset_line == 3'b000 && pump_code == 6'd0) ? preset_want : 3'b000;

      pump_code <= (state == TRACK && preset_line == 3'b000 && !byp && !byp_next) ? code : 6'd0;

      if (power_down || start || band_written) bypass_hold <= BYPASS_CYCLES;
      else if (bypass_hold != 7'd0) bypass_hold <= bypass_hold - 7'd1;
      byp <= byp_next;
    end

  assign preset_lo  = preset_line[0];
  assign preset_mid = preset_line[1];
  assign preset_hi  = preset_line[2];

endmodule
