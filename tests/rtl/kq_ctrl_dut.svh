// Signals and clock around kq_ctrl, shared by its testbenches; each declares rst_n and addr itself
logic        clk = 1'b0;
logic        fb = 1'b0;
logic        write = 1'b0;
logic [15:0] wdata = 16'd0;
logic [15:0] rdata;
logic        en;
logic [3:0]  band;
logic [5:0]  code;
logic        preset_lo, preset_mid, preset_hi;
logic        bypass;
logic [1:0]  sel;
logic        lock, band_err, trim_err, busy;

kq_ctrl dut (.*);

always #4 clk = ~clk;
