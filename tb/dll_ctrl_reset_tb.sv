// Reset test of dll_ctrl: no output may be x or z in or after reset
`timescale 1ns / 1ps

module dll_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [5:0] det = 'x;
  logic       vc_low = 1'bx;
  logic       vc_high = 1'bx;
  logic [1:0] addr = 'x;
  logic [7:0] wdata = 'x;
  logic       we = 1'bx;

  wire  [7:0] rdata;
  wire  [2:0] band;
  wire        preset, pump_en, lock, search_fail, band_move;

  dll_ctrl dut (
      .clk(clk),
      .rst_n(rst_n),
      .det(det),
      .vc_low(vc_low),
      .vc_high(vc_high),
      .addr(addr),
      .wdata(wdata),
      .we(we),
      .rdata(rdata),
      .band(band),
      .preset(preset),
      .pump_en(pump_en),
      .lock(lock),
      .search_fail(search_fail),
      .band_move(band_move)
  );

  always #1.25 clk = ~clk;

  wire  [15:0] outputs = {rdata, band, preset, pump_en, lock, search_fail, band_move};
  logic [15:0] unknown = '0;
  int          checks = 0;
  int          seed = 7;

  task automatic check();
    for (int index = 0; index < 16; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    end
    checks++;
  endtask

  task automatic cycles(int count, bit random_inputs);
    repeat (count) begin
      @(negedge clk);
      check();
      if (random_inputs) begin
        det     = 6'($urandom(seed));
        vc_low  = 1'($urandom(seed));
        vc_high = 1'($urandom(seed));
        addr    = 2'($urandom(seed));
        seed    = seed + 1;
      end
    end
  endtask

  initial begin
    // in reset from power-up, with every input unknown
    rst_n = 1'b0;
    #0.1 check();
    cycles(8, 1'b0);

    // released with known inputs, through the bias wait, preset and search
    @(negedge clk);
    {det, vc_low, vc_high, addr, wdata, we} = '0;
    rst_n = 1'b1;
    cycles(800, 1'b0);

    // random detector bits, then a reset between clock edges
    cycles(1500, 1'b1);
    #0.4 rst_n = 1'b0;
    #0.1 check();
    {det, vc_low, vc_high, addr, wdata, we} = 'x;
    cycles(8, 1'b0);
    @(negedge clk);
    {det, vc_low, vc_high, addr, wdata, we} = '0;
    rst_n = 1'b1;
    cycles(100, 1'b0);

    // register writes: hold, track and a band override
    wdata = 8'h01; we = 1'b1;
    cycles(1, 1'b0);
    we = 1'b0;
    cycles(50, 1'b0);
    addr = 2'd1; wdata = 8'h06; we = 1'b1;
    cycles(1, 1'b0);
    addr = 2'd0; wdata = 8'h0c;
    cycles(1, 1'b0);
    we = 1'b0;
    cycles(500, 1'b1);

    $display("checks = %0d", checks);
    $display("unknown_bits = %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
