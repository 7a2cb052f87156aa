`timescale 1ns / 1ps
module thr_case;

  // the thr deck's timeline: calibration, a small step and a rising ramp, then the falling ramp,
  // which goes on at the same slope down to zero, so a level far below its code still crosses
  localparam real T1 = 9800.0, T1S = 10200.0, T2 = 10460.0, T3 = 12460.0, T3S = 12860.0;
  localparam real T4 = 13120.0, T5 = 15120.0, TEND = 18120.0;
  localparam real A0 = 1.05, A1 = 1.15, A2 = 1.70, A3H = 1.35, A3 = 1.25, A4 = 0.75;
  localparam real TEN = 300.0, TCOMP = 30.0;

  int   code = 5;
  real  freq_mhz = 50.0;
  real  anom_ua, peak_ua = 0.0;
  logic clk = 1'b0, en = 1'b0;
  logic los, rdy, sig, cal, thr_en, hyst_en;
  logic [5:0] trim;
  real  t_fall = -1.0, t_rise = -1.0;

  los_model dut (
      .iin_peak_ua (peak_ua),
      .iin_freq_mhz(freq_mhz),
      .clk(clk), .en(en), .thr(4'(code)),
      .los(los), .rdy(rdy), .sig(sig), .cal(cal), .thr_en(thr_en), .hyst_en(hyst_en),
      .trim(trim)
  );

  always #25 clk = ~clk;

  function automatic real envelope(input real t);
    real falling;
    if (t < T1) return 0.0;
    if (t < T1S) return A0;
    if (t < T2) return A1;
    if (t < T3) return A1 + (A2 - A1) * (t - T2) / (T3 - T2);
    if (t < T3S) return A3H;
    if (t < T4) return A3;
    falling = A3 + (A4 - A3) * (t - T4) / (T5 - T4);
    return falling > 0.0 ? falling : 0.0;
  endfunction

  always #1 peak_ua = anom_ua * envelope($realtime);

  always @(negedge los) if ($realtime > T2 && t_fall < 0.0) t_fall = $realtime;
  always @(posedge los) if ($realtime > T4 && t_rise < 0.0) t_rise = $realtime;

  initial begin
    void'($value$plusargs("code=%d", code));
    void'($value$plusargs("freq_mhz=%f", freq_mhz));
    anom_ua = 20.0 + 4.0 * code;
    #(TEN) en = 1'b1;
    #(TEND - TEN);
    if (t_fall < 0.0 || t_rise < 0.0) begin
      $display("thr_case: code %0d, LOS did not fall and rise on the ramps", code);
      $fatal(1, "no crossing");
    end
    $display("code = %0d", code);
    $display("trim_code = %0d", trim);
    // each crossing taken back through the filter's response to a ramp from rest, as the deck does
    $display("deassert_ua = %.4f", anom_ua * (A1 + (A2 - A1) / (T3 - T2) * (t_fall - (dut.tau_ns + TCOMP)
             - T2 + dut.tau_ns * $exp(-(t_fall - TCOMP - T2) / dut.tau_ns))));
    $display("assert_ua = %.4f", anom_ua * (A3 + (A4 - A3) / (T5 - T4) * (t_rise - (dut.tau_ns + TCOMP)
             - T4 + dut.tau_ns * $exp(-(t_rise - TCOMP - T4) / dut.tau_ns))));
    $finish;
  end

endmodule
