`timescale 1ns / 1ps
module tb_thrhold;

  localparam real T_CLK = 50.0;
  localparam real TEN   = 300.0;

  logic        clk = 1'b0;
  logic        en = 1'b0;
  logic        sig = 1'b0;
  wire  [21:0] dout;

  los_thrhold_cosim dut (.din({clk, en, sig}), .dout(dout));

  wire        cal = dout[21];
  wire [10:0] amp = dout[10:0];

  initial forever begin
    clk = 1'b1; #(T_CLK / 2.0);
    clk = 1'b0; #(T_CLK / 2.0);
  end

  // detector: the trim search sees SIG = 1 (its code then ends at 63); after the release a
  // hysteretic comparison of amp, three cycles late
  real        assert_at = 1000.0, deassert_at = 1400.0;
  logic [10:0] amp_d1 = '0, amp_d2 = '0, amp_d3 = '0;
  always @(posedge clk) begin
    amp_d1 <= amp;
    amp_d2 <= amp_d1;
    amp_d3 <= amp_d2;
    if (cal) sig <= 1'b1;
    else if (real'(amp_d3) > deassert_at) sig <= 1'b1;
    else if (real'(amp_d3) < assert_at) sig <= 1'b0;
  end

  int n_pass = 0, n_fail = 0;

  task automatic run_case(input real a_level, input real d_level);
    int bad = 0;
    real got_a, got_d;
    en = 1'b0;
    assert_at = a_level;
    deassert_at = d_level;
    #(T_CLK * 4);
    wait (clk == 1'b0);
    @(posedge clk);
    #(TEN);
    en = 1'b1;
    // calibration: no amplitude until the first trial (fall 193)
    #(9600.0);
    if (amp !== 11'd0) bad++;
    // report: assert level 0.25 us into it, deassert level 0.75 us into it
    #(25.0 + 668 * 50.0 - 9600.0 + 250.0);
    got_a = real'(amp);
    #(500.0);
    got_d = real'(amp);
    if (got_a < a_level - 2.5 || got_a > a_level + 2.5) bad++;
    if (got_d < d_level - 2.5 || got_d > d_level + 2.5) bad++;
    if (bad == 0) n_pass++; else n_fail++;
    $display("%s: levels %0.1f, %0.1f; found %0.1f, %0.1f", bad == 0 ? "pass" : "FAIL",
             a_level, d_level, got_a, got_d);
  endtask

  initial begin
    run_case(1000.0, 1400.0);
    run_case(956.3, 1333.3);
    run_case(1071.7, 1521.2);
    run_case(905.0, 1260.0);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_thrhold: %0d cases failed", n_fail);
    $finish;
  end

endmodule
