// tb_sweep: self-checking Icarus bench of the bench sweeper los_cal_sweep_cosim
// (benches/rtl/los_cal_sweep_cosim.sv), with the decks' clock (rising at whole 50 ns) and EN
// rising at 300 ns. SIG follows a behavioural offset during CAL, as in tb_los_cal, so the
// logic ends on a known code. Checks, per case:
//   - 10 ns before the take-over (9.925 us): the outputs are the logic's own (RDY = 1, CAL = 0,
//     THR_EN = HYST_EN = 1);
//   - 10 ns before the end of each of the nine steps (force.sp's measure times): the code is
//     final - 4 + k clamped to 0..63, CAL = fcal, THR_EN = HYST_EN = 0; LOS and RDY the logic's;
//   - the code does not move inside a step (read again 100 ns after its start).
// Cases: a mid-range final code with fcal = 1 and fcal = 0, and final codes near both ends
// (clamping), with the offset of each chosen on the other side of a code too (unequal
// values in both orders). Prints one line a case and last "N passed, N failed".
`timescale 1ns / 1ps
module tb_sweep;

  localparam real T_CLK   = 50.0;
  localparam real TEN     = 300.0;
  localparam real TSW     = TEN + 9625.0;  // force.sp: tsw
  localparam real TFIRST  = 1500.0;
  localparam real TSTEP   = 700.0;
  localparam real LSB_UA  = 0.4;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       sig;
  logic       fcal = 1'b1;
  wire [10:0] dout;

  // tick: the clock's waveform; CLK itself stops just after RDY, as in make phases
  logic       tick;
  logic       clk_run = 1'b1;
  assign tick = clk;
  los_cal_sweep_cosim dut (.din({clk & clk_run, en, sig, fcal, tick}), .dout(dout));

  wire       cal     = dout[10];
  wire       thr_en  = dout[9];
  wire       hyst_en = dout[8];
  wire [5:0] trim    = dout[7:2];
  wire       los     = dout[1];
  wire       rdy     = dout[0];

  // clock rises at whole multiples of 50 ns, as the decks' pulse source
  initial forever begin
    clk = 1'b1; #(T_CLK / 2.0);
    clk = 1'b0; #(T_CLK / 2.0);
  end

  real        offset_ua = 0.0;
  logic [5:0] trim_d1 = 6'd32, trim_d2 = 6'd32;
  always @(posedge clk) begin
    trim_d1 <= trim;
    trim_d2 <= trim_d1;
  end
  assign sig = cal ? (((real'(trim_d2) - 32.0) * LSB_UA) < offset_ua) : 1'b1;

  int n_pass = 0, n_fail = 0, case_fail;

  function automatic void fail(input string what);
    $display("  FAIL: %s (t = %0.1f ns)", what, $realtime);
    case_fail++;
  endfunction

  task automatic run_case(input string name, input real off, input logic fc);
    int final_code, want;
    real t0;
    case_fail = 0;
    en = 1'b0;
    fcal = fc;
    offset_ua = off;
    #(T_CLK * 3);
    // align to the decks' time base: EN rises at 300 ns after a clock rise at a whole 50 ns
    t0 = $realtime;
    wait (clk == 1'b0);
    @(posedge clk);
    #(TEN);
    en = 1'b1;
    t0 = $realtime - TEN;  // the deck's time zero
    clk_run = 1'b1;
    fork
      begin
        #(TSW - 10.0 - TEN - 300.0);
        clk_run = 1'b0;
      end
    join_none
    #(TSW - 10.0 - TEN);
    if (rdy !== 1'b1) fail("RDY not up before the take-over");
    if (cal !== 1'b0 || thr_en !== 1'b1 || hyst_en !== 1'b1)
      fail("the logic's released outputs not seen before the take-over");
    final_code = trim;
    for (int k = 0; k < 9; k++) begin
      want = final_code - 4 + k;
      if (want < 0) want = 0;
      if (want > 63) want = 63;
      // 100 ns after the step's start, then 10 ns before its end
      #((k == 0 ? 10.0 : 0.0) + 100.0);
      if (trim !== want[5:0]) fail($sformatf("step %0d: code %0d early in the step, want %0d", k, trim, want));
      #((k == 0 ? TFIRST : TSTEP) - 110.0);
      if (trim !== want[5:0]) fail($sformatf("step %0d: code %0d, want %0d", k, trim, want));
      if (cal !== fc) fail($sformatf("step %0d: CAL %b, want fcal %b", k, cal, fc));
      if (thr_en !== 1'b0 || hyst_en !== 1'b0) fail($sformatf("step %0d: THR_EN or HYST_EN on", k));
      if (rdy !== 1'b1) fail($sformatf("step %0d: RDY not the logic's", k));
      if (los !== ~sig) fail($sformatf("step %0d: LOS not the logic's !SIG", k));
      #10.0;
    end
    if (case_fail == 0) n_pass++; else n_fail++;
    $display("%s: final_code = %0d, fcal = %b, %s", name, final_code, fc,
             case_fail == 0 ? "pass" : "FAIL");
  endtask

  initial begin
    run_case("mid, cal",        1.9,   1'b1);
    run_case("mid, offset",     1.9,   1'b0);
    run_case("mid below",      -2.3,   1'b1);
    run_case("near 63",        12.5,   1'b1);
    run_case("near 0",        -12.7,   1'b1);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "tb_sweep: %0d cases failed", n_fail);
    $finish;
  end

endmodule
