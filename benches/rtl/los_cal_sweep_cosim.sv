// los_cal_sweep_cosim: bench equipment for the offset, cal and calsig decks, not part of the
// macro. It runs the calibration logic los_cal (rtl/los_cal.sv, unchanged) for ngspice
// d_cosim and, after the calibration, takes over the logic's outputs for a sweep of the trim
// code in the same transient:
//   until the take-over   every output is the logic's own, as in the macro;
//   from the take-over    cal = fcal (a deck constant), thr_en = hyst_en = 0, and the trim
//                         code steps through the logic's final code - 4 .. + 4, clamped to
//                         0..63: the first code held T_FIRST cycles, each next T_STEP;
//   los and rdy           always the logic's own.
// The code changes are digital edges through the same bridge and kit buffers as the logic's
// own search steps (the earlier bench computed the code in behavioural sources, whose ramps
// stopped the transient with 'timestep too small' at some code steps).
//
// Timing, in falling edges of the bench's own tick counted while the en pin is high. The tick
// has the clock's waveform but keeps running when a deck stops CLK after RDY. Both rise at
// whole multiples of 50 ns, as EN does at 0.3 us, so a rising edge could race EN; falling
// edges are 25 ns clear of it. With the first fall after EN at tfall1 (ten + 25 ns when EN
// rises on a whole 50 ns), fall n (n = 1, 2, ...) is at tfall1 + (n - 1) 50 ns, so:
//   take-over  n = T_SW                        tfall1 + 9.6 us  (force.sp: tsw)
//   step k     n = T_SW + T_FIRST + (k-1) T_STEP  tsw + 1.5 us + (k-1) 0.7 us  (tfirst, tstep)
// The logic's RDY comes at 186 rising edges after EN (9.3 us), 325 ns before the take-over.
//
// ivlng maps the d_cosim port lists to the vectors MSB first:
//   a [clk en sig fcal tick] [cal thr_en hyst_en trim5 .. trim0 los rdy] model
`timescale 1ns / 1ps
module los_cal_sweep_cosim (
    input  wire [4:0]  din,   // {clk, en, sig, fcal, tick}
    output wire [10:0] dout   // {cal, thr_en, hyst_en, trim[5:0], los, rdy}
);

  localparam int unsigned T_SW    = 193;  // falls from EN to the take-over
  localparam int unsigned T_FIRST = 30;   // cycles the first code is held
  localparam int unsigned T_STEP  = 14;   // cycles each next code is held
  localparam int unsigned N_STEPS = 9;    // codes final - 4 .. final + 4

  wire clk  = din[4];
  wire en   = din[3];
  wire sig  = din[2];
  wire fcal = din[1];
  wire tick = din[0];

  logic       l_cal, l_thr_en, l_hyst_en, l_los, l_rdy;
  logic [5:0] l_trim;

  los_cal u_cal (
      .clk    (clk),
      .en     (en),
      .sig    (sig),
      .cal    (l_cal),
      .thr_en (l_thr_en),
      .hyst_en(l_hyst_en),
      .los    (l_los),
      .rdy    (l_rdy),
      .trim   (l_trim)
  );

  logic [8:0] n;          // falling tick edges counted while en is high (saturates)
  logic       taken;      // the bench drives cal, thr_en, hyst_en and trim
  logic [5:0] final_code; // the logic's code at the take-over
  logic [3:0] step;       // 0 .. N_STEPS - 1

  always_ff @(negedge tick or negedge en) begin
    if (!en) begin
      n          <= '0;
      taken      <= 1'b0;
      final_code <= '0;
      step       <= '0;
    end else begin
      if (n != '1) n <= n + 1'b1;
      if (n + 1 == T_SW) begin
        taken      <= 1'b1;
        final_code <= l_trim;
      end
      if (taken && step < N_STEPS - 1 && n + 1 >= T_SW + T_FIRST
          && (n + 1 - (T_SW + T_FIRST)) % T_STEP == 0)
        step <= step + 1'b1;
    end
  end

  // swept code: final - 4 + step, clamped to 0..63
  wire signed [7:0] code_s = $signed({2'b00, final_code}) - 8'sd4 + $signed({4'b0000, step});
  wire        [5:0] code   = (code_s < 0) ? 6'd0 : (code_s > 63) ? 6'd63 : code_s[5:0];

  assign dout[10]  = taken ? fcal : l_cal;
  assign dout[9]   = taken ? 1'b0 : l_thr_en;
  assign dout[8]   = taken ? 1'b0 : l_hyst_en;
  assign dout[7:2] = taken ? code : l_trim;
  assign dout[1]   = l_los;
  assign dout[0]   = l_rdy;

endmodule
