`timescale 1ns / 1ps
// ivlng maps the d_cosim port lists to these vectors MSB first
module los_thrhold_cosim (
    input  wire [2:0]  din,   // {clk, en, sig}
    output wire [21:0] dout   // {cal, thr_en, hyst_en, trim[5:0], los, rdy, amp[10:0]}
);

  // Bench equipment for the thrhold deck, around the unchanged los_cal. After RDY it
  // bisects the assert and deassert levels with held amplitudes; amp is the sine's
  // amplitude in thousandths of the nominal threshold. Fall n of clk after EN is at
  // ten + 25 ns + (n - 1) 50 ns, so the report starts at fall 669 (thrhold.sp: trep).

  // trial timing in falls: arm on the far side of the level, then hold the trial
  localparam int unsigned T_START  = 193;
  localparam int unsigned T_ARM    = 8;
  localparam int unsigned T_HOLD   = 26;
  localparam int unsigned T_REPORT = 10;
  localparam int unsigned N_TRIALS = 7;
  localparam logic [10:0] A_HIGH   = 11'd1700;
  localparam logic [10:0] A_LOW    = 11'd500;
  localparam logic [10:0] ASSERT_LO   = 11'd900;
  localparam logic [10:0] ASSERT_HI   = 11'd1100;
  localparam logic [10:0] DEASSERT_LO = 11'd1250;
  localparam logic [10:0] DEASSERT_HI = 11'd1570;

  wire clk = din[2];
  wire en  = din[1];
  wire sig = din[0];

  los_cal u_cal (
      .clk    (clk),
      .en     (en),
      .sig    (sig),
      .cal    (dout[21]),
      .thr_en (dout[20]),
      .hyst_en(dout[19]),
      .trim   (dout[18:13]),
      .los    (dout[12]),
      .rdy    (dout[11])
  );

  logic [9:0]  n;           // falling edges counted while en is high
  logic [5:0]  phase;       // falls into the current trial
  logic [3:0]  trial;       // 0 .. 2 N_TRIALS - 1, then the report
  logic [10:0] lo, hi;      // interval of the current search
  logic [10:0] assert_level, deassert_level;
  logic [10:0] amp;

  wire         deassert_search = trial >= N_TRIALS;
  wire  [10:0] middle = 11'((12'(lo) + 12'(hi)) >> 1);

  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      n              <= '0;
      phase          <= '0;
      trial          <= '0;
      lo             <= ASSERT_LO;
      hi             <= ASSERT_HI;
      assert_level   <= '0;
      deassert_level <= '0;
    end else begin
      if (n != '1) n <= n + 1'b1;
      if (n >= T_START && trial < 2 * N_TRIALS) begin
        if (phase == T_ARM + T_HOLD - 1) begin
          phase <= '0;
          trial <= trial + 1'b1;
          // SIG 1 at the hold's end: the level searched is at or below the trial, in both
          if (sig) hi <= middle; else lo <= middle;
          if (trial == N_TRIALS - 1) begin
            assert_level <= sig ? 11'((12'(lo) + 12'(middle)) >> 1)
                                : 11'((12'(middle) + 12'(hi)) >> 1);
            lo <= DEASSERT_LO;
            hi <= DEASSERT_HI;
          end
          if (trial == 2 * N_TRIALS - 1)
            deassert_level <= sig ? 11'((12'(lo) + 12'(middle)) >> 1)
                                  : 11'((12'(middle) + 12'(hi)) >> 1);
        end else begin
          phase <= phase + 1'b1;
        end
      end else if (trial == 2 * N_TRIALS && phase != '1) begin
        phase <= phase + 1'b1;
      end
    end
  end

  always_comb begin
    if (n < T_START)
      amp = '0;
    else if (trial < 2 * N_TRIALS)
      amp = (phase < T_ARM) ? (deassert_search ? A_LOW : A_HIGH) : middle;
    else
      amp = (phase < T_REPORT) ? assert_level : deassert_level;
  end

  assign dout[10:0] = amp;

endmodule
