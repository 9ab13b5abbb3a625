// kq_ctrl with its signals, clock and register write, shared by its testbenches
// The including testbench declares rst_n and addr first, with its own start values.
logic        clk = 1'b0;
logic        fb = 1'b0;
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

kq_ctrl dut (.*);

always #4 clk = ~clk;

task automatic reg_write(logic [2:0] a, logic [15:0] d);
  @(negedge clk);
  addr  = a;
  wdata = d;
  write = 1'b1;
  @(negedge clk);
  write = 1'b0;
  wdata = 16'd0;
endtask
