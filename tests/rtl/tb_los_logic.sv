`timescale 1ns / 1ps
module tb_los_logic;

  localparam real T_CLK      = 50.0;
  localparam int  MAX_CYCLES = 200;
  localparam int  N_RELEASE  = 10;
  localparam real PI         = 3.14159265358979;

  // power-up: every input unknown until the reset test drives EN low
  logic       clk;
  logic       clk_on = 1'b0;
  logic       en;
  logic [3:0] thr;
  real        peak_ua = 0.0;
  real        freq_mhz = 50.0;
  logic       los, rdy, sig, cal, thr_en, hyst_en;
  logic [5:0] trim;

  los_model dut (
      .iin_peak_ua (peak_ua),
      .iin_freq_mhz(freq_mhz),
      .clk(clk), .en(en), .thr(thr),
      .los(los), .rdy(rdy), .sig(sig), .cal(cal), .thr_en(thr_en), .hyst_en(hyst_en),
      .trim(trim)
  );

  // a stopped clock rests low
  always #(T_CLK / 2.0) clk = clk_on && clk !== 1'b1;

  int failures = 0;
  int case_fail = 0;
  int unknown_outputs = 0;
  int worst_err = 0;
  int most_cycles = 0;
  real offset_cal0, offset_run0, trip_off0 [2];

  function automatic void fail(input string what);
    $display("  FAIL: %s (t = %0.1f ns)", what, $realtime);
    case_fail++;
    failures++;
  endfunction

  function automatic int unknown_bits();
    logic [11:0] word;
    word = {los, rdy, sig, cal, thr_en, hyst_en, trim};
    unknown_bits = 0;
    for (int k = 0; k < 12; k++)
      if (word[k] === 1'bx || word[k] === 1'bz) unknown_bits++;
  endfunction

  function automatic int abs_int(input int x);
    return x < 0 ? -x : x;
  endfunction

  // watchers, live once EN is known; a run of unknown samples is one failed check
  logic watch = 1'b0;
  int   unknown_before = 0;

  always @(negedge clk) begin
    int n;
    n = watch ? unknown_bits() : 0;
    unknown_outputs += n;
    if (n != 0 && unknown_before == 0) fail("unknown output");
    unknown_before = n;
  end

  // nothing reaches LOS before RDY
  always @(los or rdy) begin
    #0;
    if (watch && rdy !== 1'b1 && los !== 1'b1) fail("LOS low before RDY");
  end

  int los_edges = 0;
  always @(los) los_edges++;

  // the model's calibration state, settled at code c: SIG is 1 above the trip points' centre
  function automatic logic sig_at(input int c);
    real residual;
    residual = dut.offset_cal_ua - (real'(c) - 32.0) * dut.lsb_ua;
    return residual > 0.5 * (dut.trip_off_ua[0] + dut.trip_off_ua[1]);
  endfunction

  // SIG 1 at the code and 0 at the next; beyond the range, the end the search runs into
  function automatic int best_code();
    best_code = 0;
    for (int c = 0; c < 64; c++)
      if (sig_at(c)) best_code = c;
  endfunction

  function automatic void set_offset(input real offset_ua);
    dut.offset_cal_ua = offset_ua;
    dut.offset_run_ua = offset_ua + (offset_run0 - offset_cal0);
  endfunction

  task automatic check_reset_values(input string when);
    if (cal !== 1'b1 || thr_en !== 1'b0 || hyst_en !== 1'b0 || trim !== 6'd32 ||
        rdy !== 1'b0 || los !== 1'b1)
      fail({"outputs not at their reset values ", when});
  endtask

  // EN low for a few cycles, high at phase_ns after a clock edge, then clock edges up to RDY
  task automatic calibrate(input real phase_ns, output int cycles);
    int release_cycle;
    clk_on = 1'b1;
    en = 1'b0;
    repeat (3) @(posedge clk);
    check_reset_values("with EN low");
    #(phase_ns) en = 1'b1;
    cycles = 0;
    release_cycle = -1;
    while (cycles < MAX_CYCLES + 50 && rdy !== 1'b1) begin
      @(posedge clk);
      cycles++;
      #1;
      if (release_cycle < 0 && cal === 1'b0) begin
        release_cycle = cycles;
        if (thr_en !== 1'b1 || hyst_en !== 1'b1) fail("THR_EN and HYST_EN not released with CAL");
      end
    end
    if (rdy !== 1'b1) fail("no RDY");
    if (cycles > most_cycles) most_cycles = cycles;
    if (cycles > MAX_CYCLES) fail("more cycles to RDY than allowed");
    if (release_cycle < 0 || cycles - release_cycle != N_RELEASE)
      fail("RDY not 10 cycles after the release");
  endtask

  // one calibration at an offset; the code against the best the search can reach
  task automatic offset_case(input string name, input real offset_ua, input real phase_ns,
                             output int code);
    int cycles, best, err;
    case_fail = 0;
    set_offset(offset_ua);
    calibrate(phase_ns, cycles);
    best = best_code();
    code = int'(trim);
    err = code - best;
    if (abs_int(err) > 1) fail("code more than 1 LSB from the best");
    if (abs_int(err) > abs_int(worst_err)) worst_err = err;
    $display("%-4s %-34s offset %7.3f uA  code %2d  best %2d  err %2d  cycles %3d",
             case_fail ? "FAIL" : "ok", name, offset_ua, code, best, err, cycles);
  endtask

  // the mean the comparator sees at a peak, with the ripple on the side that trips first
  function automatic real seen_ua(input real a_ua, input real sign);
    real mean, ripple;
    mean = dut.gain * dut.freq_gain(freq_mhz) * dut.class_ab_mean(a_ua);
    ripple = (2.0 / 3.0) * mean / $sqrt(1.0 + (4.0 * PI * freq_mhz * 1e-3 * dut.tau_ns) ** 2);
    return mean + sign * ripple;
  endfunction

  function automatic real peak_for(input real level_ua, input real sign);
    real lo = 0.0, hi = 1000.0, mid;
    repeat (60) begin
      mid = 0.5 * (lo + hi);
      if (seen_ua(mid, sign) < level_ua) lo = mid;
      else hi = mid;
    end
    return mid;
  endfunction

  // a held input for twelve time constants; LOS must end at want, with no edge on the way
  // when it must not change
  task automatic hold(input real a_ua, input logic want, input string what);
    int edges;
    logic was;
    was = los;
    edges = los_edges;
    peak_ua = a_ua;
    #(12.0 * dut.tau_ns + dut.delay_ns);
    if (los !== want) fail({"LOS wrong ", what});
    if (was === want && los_edges != edges) fail({"LOS moved ", what});
  endtask

  // after the release: LOS at the HYON-high trip points around the programmed threshold
  task automatic release_levels_case(input int code);
    real base, deassert_ua, assert_ua, margin_ua;
    int cycles;
    case_fail = 0;
    thr = 4'(code);
    peak_ua = 0.0;
    set_offset(offset_cal0);
    calibrate(11.0, cycles);
    base = (real'(trim) - 32.0) * dut.lsb_ua - dut.offset_run_ua;
    deassert_ua = dut.ithr_ua[code] + dut.ihys_ua[code] + base + dut.trip_on_ua[1];
    assert_ua = dut.ithr_ua[code] + base + dut.trip_on_ua[0];

    // a quarter of the span between the HYON-high and HYON-low trip points
    margin_ua = 0.25 * (dut.trip_on_ua[1] - dut.trip_off_ua[1]);
    hold(peak_for(deassert_ua - margin_ua, 1.0), 1'b1, "just under the deassert level");
    hold(peak_for(deassert_ua + margin_ua, 1.0), 1'b0, "just over the deassert level");
    hold(peak_for(assert_ua + margin_ua, -1.0), 1'b0, "just over the assert level");
    hold(peak_for(assert_ua - margin_ua, -1.0), 1'b1, "just under the assert level");
    $display("%-4s %-34s code %2d  deassert %.2f uA peak  assert %.2f uA peak (+-%.2f uA)",
             case_fail ? "FAIL" : "ok", "LOS at the HYON-high trip points", code,
             peak_for(deassert_ua, 1.0), peak_for(assert_ua, -1.0), margin_ua);
    peak_ua = 0.0;
  endtask

  // near a code boundary: right with HYON low, wrong once the comparator keeps its hysteresis
  task automatic boundary_case();
    int best, code, err, cycles;
    real offset_ua;
    thr = 4'd5;
    offset_ua = (37.0 - 32.0) * dut.lsb_ua + dut.trip_off_ua[0] - 0.01;
    offset_case("just under a code boundary", offset_ua, 31.0, code);
    offset_ua = (37.0 - 32.0) * dut.lsb_ua + dut.trip_off_ua[1] + 0.01;
    offset_case("just over a code boundary", offset_ua, 23.0, code);

    case_fail = 0;
    set_offset(offset_ua);
    best = best_code();
    dut.trip_off_ua[0] = dut.trip_on_ua[0];
    dut.trip_off_ua[1] = dut.trip_on_ua[1];
    calibrate(23.0, cycles);
    dut.trip_off_ua[0] = trip_off0[0];
    dut.trip_off_ua[1] = trip_off0[1];
    code = int'(trim);
    err = code - best;
    if (abs_int(err) <= 1) fail("the comparator's hysteresis during calibration not seen");
    $display("%-4s %-34s offset %7.3f uA  code %2d  best %2d  err %2d",
             case_fail ? "FAIL" : "ok", "the same with HYON held high", offset_ua, code, best,
             err);
  endtask

  // a strong input during calibration: CAL steers it to the dummy, so the code is unchanged
  task automatic signal_case();
    int quiet, loud;
    thr = 4'd5;
    peak_ua = 0.0;
    offset_case("reference, no input", 1.7, 29.0, quiet);
    peak_ua = 160.0;
    offset_case("160 uA at 50 MHz during calibration", 1.7, 29.0, loud);
    if (loud != quiet) fail("code moved by the input");
    #(8.0 * dut.tau_ns);
    if (los !== 1'b0) fail("LOS still high with 160 uA after RDY");
    $display("%-4s %-34s code %2d against %2d without, LOS %b after RDY",
             case_fail ? "FAIL" : "ok", "strong input ignored", loud, quiet, los);
    peak_ua = 0.0;
  endtask

  // EN low at a given point with the clock stopped: the outputs reset at once, and a later
  // calibration is right
  task automatic en_low_case(input string name, input int state, input int bit_k,
                             input real offset_ua);
    int cycles, code;
    case_fail = 0;
    set_offset(offset_cal0 + 3.1);
    peak_ua = 0.0;
    clk_on = 1'b1;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #13.0 en = 1'b1;
    wait (dut.u_cal.state == state && (state != 1 || dut.u_cal.bit_k == bit_k));
    if (state == 3) peak_ua = 120.0;
    repeat (state == 3 ? 40 : 5) @(posedge clk);
    if (state == 3 && los !== 1'b0) fail("LOS not low before EN falls");
    if (dut.u_cal.state != state || (state == 1 && dut.u_cal.bit_k != bit_k))
      fail("not in the state named");
    #7.0 clk_on = 1'b0;
    #(T_CLK) en = 1'b0;
    #0.5 check_reset_values("0.5 ns after EN fell, no clock");
    #(4.0 * T_CLK) check_reset_values("200 ns after EN fell, no clock");
    $display("%-4s %-34s outputs reset with no clock", case_fail ? "FAIL" : "ok", name);
    peak_ua = 0.0;
    offset_case({name, ", again"}, offset_ua, 41.0, code);
  endtask

  // the clock stopped after RDY: LOS follows a 6 dB burst with no clock
  task automatic stopped_clock_case();
    real level_ua, start;
    int code;
    case_fail = 0;
    thr = 4'd5;
    set_offset(offset_cal0);
    offset_case("before the clock stops", offset_cal0, 3.0, code);
    repeat (4) @(posedge clk);
    clk_on = 1'b0;
    #(2.0 * T_CLK);
    level_ua = dut.ithr_ua[5] + (real'(trim) - 32.0) * dut.lsb_ua - dut.offset_run_ua;
    peak_ua = 2.0 * peak_for(level_ua, -1.0);
    freq_mhz = 10.0;
    start = $realtime;
    wait (los === 1'b0 || $realtime > start + 3000.0);
    if (los !== 1'b0 || $realtime - start > 1000.0) fail("LOS not low within 1 us of the burst");
    $display("       LOS fell %.0f ns after the burst's onset", $realtime - start);
    #3000.0;
    if (los !== 1'b0) fail("LOS not low through the burst");
    peak_ua = 0.0;
    start = $realtime;
    wait (los === 1'b1 || $realtime > start + 4000.0);
    if (los !== 1'b1 || $realtime - start > 2000.0) fail("LOS not high within 2 us of the loss");
    $display("       LOS rose %.0f ns after the burst's end", $realtime - start);
    if (clk !== 1'b0 || rdy !== 1'b1 || int'(trim) != code) fail("registers moved, clock stopped");
    $display("%-4s %-34s", case_fail ? "FAIL" : "ok", "LOS follows a burst, clock stopped");
    freq_mhz = 50.0;
  endtask

  initial begin
    int code;
    offset_cal0 = dut.offset_cal_ua;
    offset_run0 = dut.offset_run_ua;
    trip_off0[0] = dut.trip_off_ua[0];
    trip_off0[1] = dut.trip_off_ua[1];

    // reset test: every input unknown at power-up, EN driven low first
    #10 en = 1'b0;
    #1;
    unknown_outputs += unknown_bits();
    if (unknown_outputs != 0) fail("unknown output 1 ns after EN low at power-up");
    check_reset_values("1 ns after EN low at power-up");
    watch = 1'b1;
    thr = 4'd5;
    $display("%-4s %-34s %0d unknown output bits", case_fail ? "FAIL" : "ok",
             "reset at power-up", unknown_outputs);

    // offsets across the trim range and beyond it
    offset_case("offset -14 uA", -14.0, 5.0, code);
    offset_case("offset -12.8 uA", -12.8, 12.5, code);
    offset_case("offset -6 uA", -6.0, 24.9, code);
    offset_case("offset -0.2 uA", -0.2, 37.0, code);
    offset_case("offset 0", 0.0, 49.0, code);
    offset_case("offset +0.2 uA", 0.2, 1.0, code);
    offset_case("offset +6 uA", 6.0, 43.0, code);
    offset_case("offset +12.4 uA", 12.4, 20.0, code);
    offset_case("offset +14 uA", 14.0, 30.0, code);
    offset_case("offset of the model", offset_cal0, 17.0, code);

    boundary_case();
    release_levels_case(5);
    release_levels_case(15);
    signal_case();

    en_low_case("EN low in settle", 0, 5, -2.3);
    en_low_case("EN low in search, bit 5", 1, 5, 4.9);
    en_low_case("EN low in search, bit 3", 1, 3, -7.7);
    en_low_case("EN low in search, bit 0", 1, 0, 0.9);
    en_low_case("EN low in release", 2, 0, -0.5);
    en_low_case("EN low when done", 3, 0, 10.3);

    stopped_clock_case();

    $display("failures = %0d", failures);
    $display("code_err_lsb = %0d", worst_err);
    $display("cycles = %0d", most_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
