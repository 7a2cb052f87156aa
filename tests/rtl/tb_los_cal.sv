`timescale 1ns / 1ps
module tb_los_cal;

  localparam real T_CLK      = 50.0;  // 20 MHz
  localparam real LSB_UA     = 0.4;   // trim step, input-referred
  localparam int  MAX_CYCLES = 200;   // specification
  localparam int  N_RELEASE  = 10;
  localparam real TAU_NS     = 200.0;  // filter time constant, settling cases

  logic       clk = 1'b0;
  logic       en;        // unknown until the first statement drives it low (power-up)
  logic       sig;
  logic       cal, thr_en, hyst_en, los, rdy;
  logic [5:0] trim;

  los_cal dut (.*);

  always #(T_CLK / 2.0) clk = ~clk;

  // behavioural analog: while CAL is high SIG = 1 until the trim removes the offset, seen two
  // cycles late (or through the filter's lag in the settling cases); after the release the
  // bench drives SIG itself
  real        offset_ua = 0.0;
  logic [5:0] trim_d1 = 6'd32, trim_d2 = 6'd32;  // two cycles of analog lag
  int         sig_mode = 0;                      // after release: 0, 1, 2 = chatter
  logic [15:0] lfsr = 16'hACE1;                  // fixed seed

  always @(posedge clk) begin
    trim_d1 <= trim;
    trim_d2 <= trim_d1;
    lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
  end

  // settling cases: the trim seen through the filter, exact for a code held over a cycle
  logic lagged = 1'b0;
  real  trim_lag_ua = 0.0;
  always @(posedge clk)
    trim_lag_ua <= trim_lag_ua + ((real'(trim) - 32.0) * LSB_UA - trim_lag_ua)
                                 * (1.0 - $exp(-T_CLK / TAU_NS));

  logic sig_cal, sig_live;
  assign sig_cal  = lagged ? (trim_lag_ua < offset_ua)
                           : (((real'(trim_d2) - 32.0) * LSB_UA) < offset_ua);
  assign sig_live = (sig_mode == 2) ? lfsr[0] : (sig_mode == 1);
  assign sig      = cal ? sig_cal : sig_live;

  // ---- Bookkeeping ----
  int n_pass = 0, n_fail = 0;       // cases
  int failures = 0;                 // individual failed checks
  int unknown_outputs = 0;
  int worst_err = 0, most_cycles = 0;
  int case_fail;                    // failed checks in the current case

  function automatic void fail(input string what);
    $display("  FAIL: %s (t = %0.1f ns)", what, $realtime);
    case_fail++;
    failures++;
  endfunction

  // Any output bit x or z. (Icarus 13 gets $isunknown of a concatenation wrong.)
  function automatic logic outputs_unknown();
    return ^{cal, thr_en, hyst_en, los, rdy, trim} === 1'bx;
  endfunction

  // Unknown outputs, checked mid-cycle from the first EN low on.
  always @(negedge clk) begin
    if (en !== 1'bx && outputs_unknown()) begin
      unknown_outputs++;
      fail("unknown output");
    end
  end

  // LOS must stay 1 until RDY, whatever SIG does (F8). Checked on every change.
  always @(los or rdy) begin
    #0;
    if (!rdy && los !== 1'b1) fail("LOS low before RDY");
  end

  // Code with the least residual: the ideal for a given offset.
  function automatic int ideal_code(input real off);
    real best, r;
    ideal_code = 0;
    best = 1.0e9;
    for (int c = 0; c < 64; c++) begin
      r = off - (real'(c) - 32.0) * LSB_UA;
      if (r < 0.0) r = -r;
      if (r < best) begin
        best = r;
        ideal_code = c;
      end
    end
  endfunction

  // Largest code whose settled SIG is 1: where an exact search ends.
  function automatic int search_best(input real off);
    search_best = 0;
    for (int c = 0; c < 64; c++)
      if ((real'(c) - 32.0) * LSB_UA < off) search_best = c;
  endfunction

  task automatic check_reset_values(input string when);
    if (cal !== 1'b1 || thr_en !== 1'b0 || hyst_en !== 1'b0 || rdy !== 1'b0 ||
        los !== 1'b1 || trim !== 6'd32)
      fail({"not in reset state ", when});
  endtask

  // EN low for a while, then EN high at phase_ns after a clock edge; run to RDY.
  // Returns the cycles counted (clock edges after EN rising, up to the one setting RDY).
  task automatic calibrate(input real off, input real phase_ns, input int mode,
                           output int cycles, output int cal_cycle);
    en = 1'b0;
    offset_ua = off;
    sig_mode = mode;
    repeat (3) @(posedge clk);
    check_reset_values("with EN low");
    #(phase_ns);
    en = 1'b1;
    cycles = 0;
    cal_cycle = -1;
    while (cycles < MAX_CYCLES + 50 && rdy !== 1'b1) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cal_cycle < 0 && cal === 1'b0) begin
        cal_cycle = cycles;
        if (thr_en !== 1'b1 || hyst_en !== 1'b1)
          fail("THR_EN/HYST_EN not released with CAL");
        if (rdy !== 1'b0) fail("RDY with the release");
      end
    end
  endtask

  // After RDY: frozen registers, LOS = !SIG.
  task automatic check_after_rdy();
    logic [9:0] held;
    held = {cal, thr_en, hyst_en, trim, rdy};
    sig_mode = 2;
    repeat (20) begin
      @(negedge clk);
      if ({cal, thr_en, hyst_en, trim, rdy} !== held) fail("registers changed after RDY");
      if (los !== ~sig) fail("LOS is not !SIG after RDY");
    end
  endtask

  task automatic run_case(input string name, input real off, input real phase_ns,
                          input int mode);
    int cycles, cal_cycle, ideal, err;
    case_fail = 0;
    calibrate(off, phase_ns, mode, cycles, cal_cycle);
    if (rdy !== 1'b1) fail("no RDY");
    if (cal !== 1'b0 || thr_en !== 1'b1 || hyst_en !== 1'b1) fail("not released at RDY");
    if (cycles > MAX_CYCLES) fail("too many cycles");
    if (cal_cycle < 0 || cycles - cal_cycle != N_RELEASE)
      fail("RDY not 10 cycles after the release");
    ideal = ideal_code(off);
    err = int'(trim) - ideal;
    if (err > 1 || err < -1) fail("code more than 1 LSB from ideal");
    check_after_rdy();
    if ((err < 0 ? -err : err) > (worst_err < 0 ? -worst_err : worst_err)) worst_err = err;
    if (cycles > most_cycles) most_cycles = cycles;
    $display("%-4s %-26s offset %6.2f uA  code %2d  ideal %2d  err %2d  cycles %3d",
             case_fail ? "FAIL" : "ok", name, off, trim, ideal, err, cycles);
    if (case_fail) n_fail++;
    else n_pass++;
  endtask

  // The filter's lag in place of the fixed delay; the null lies 0.05 LSB from the code the
  // last steps test, so a step that has not settled reads the wrong side.
  task automatic run_settle_case(input string name, input real off, input real phase_ns);
    int cycles, cal_cycle, best;
    case_fail = 0;
    lagged = 1'b1;
    calibrate(off, phase_ns, 0, cycles, cal_cycle);
    lagged = 1'b0;
    best = search_best(off);
    if (rdy !== 1'b1) fail("no RDY");
    if (cycles > MAX_CYCLES) fail("too many cycles");
    if (int'(trim) != best) fail("code not the search's best");
    if (cycles > most_cycles) most_cycles = cycles;
    $display("%-4s %-26s offset %6.2f uA  code %2d  best  %2d  cycles %3d",
             case_fail ? "FAIL" : "ok", name, off, trim, best, cycles);
    if (case_fail) n_fail++;
    else n_pass++;
  endtask

  // EN falls at cycle `at` after EN rising, off the clock edge: the outputs must be back
  // to reset at once, then a full calibration with offset `off2` must still be right.
  task automatic run_reset_case(input string name, input int at, input real off2);
    case_fail = 0;
    en = 1'b0;
    offset_ua = 3.0;
    sig_mode = 2;
    repeat (3) @(posedge clk);
    #7.3 en = 1'b1;
    repeat (at) @(posedge clk);
    #17.1 en = 1'b0;      // mid-cycle: no clock edge to help
    #0.5 check_reset_values("0.5 ns after EN fell");
    repeat (2) @(posedge clk);
    #1 check_reset_values("2 cycles after EN fell");
    if (case_fail) begin
      $display("FAIL %-26s EN low at cycle %0d", name, at);
      n_fail++;
    end else begin
      n_pass++;
      $display("ok   %-26s EN low at cycle %0d, outputs reset", name, at);
    end
    run_case({name, ", again"}, off2, 31.0, 1);
  endtask

  initial begin
    // Power-up: EN unknown, then low between clock edges. The reset must act at once,
    // with no clock edge, and leave no output unknown.
    case_fail = 0;
    #10 en = 1'b0;
    #1;
    if (outputs_unknown()) begin
      unknown_outputs++;
      fail("unknown output 1 ns after EN low");
    end
    check_reset_values("1 ns after EN low");
    if (case_fail) begin n_fail++; $display("FAIL reset at power-up"); end
    else begin n_pass++; $display("ok   reset at power-up, no unknown output"); end

    run_case("zero offset",              0.0,  5.0, 0);
    run_case("small positive",           0.25, 12.5, 2);
    run_case("small negative",          -0.25, 24.9, 2);
    run_case("positive",                 5.0, 37.0, 1);
    run_case("negative",                -5.0, 49.0, 0);
    run_case("positive, odd",            7.3,  1.0, 2);
    run_case("negative, odd",           -9.7, 43.0, 2);
    run_case("top of range (+12.4)",    12.4, 20.0, 2);
    run_case("above range (+20)",       20.0, 20.0, 1);
    run_case("bottom of range (-12.8)", -12.8, 30.0, 2);
    run_case("below range (-20)",      -20.0, 30.0, 0);
    run_settle_case("settling, 2-LSB step down", 0.4 * (34 - 32) + 0.02, 14.0);
    run_settle_case("settling, 1-LSB step up",   0.4 * (27 - 32) - 0.02, 33.0);
    run_reset_case("EN low mid-search",   90, -3.3);
    run_reset_case("EN low in release",  181,  1.9);
    run_reset_case("EN low after RDY",   195, -0.7);
    run_reset_case("EN low in sync",       1, 11.1);

    $display("code_err_lsb = %0d", worst_err);
    $display("cycles = %0d", most_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", n_pass, n_fail);
`ifdef __ICARUS__
    $finish_and_return(n_fail != 0 || failures != 0);
`else
    if (n_fail != 0 || failures != 0) $fatal(1);
    $finish;
`endif
  end

endmodule
