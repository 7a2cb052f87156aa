`timescale 1ns / 1ps
module los_cal (
    input  logic       clk,      // 20 MHz
    input  logic       en,       // asynchronous to clk; low = reset and bias off
    input  logic       sig,      // comparator: 1 = mean rectified input above threshold
    output logic       cal,      // 1 = rectifier input shorted, offset is being nulled
    output logic       thr_en,   // threshold DAC on
    output logic       hyst_en,  // hysteresis segment allowed
    output logic       los,      // loss of signal
    output logic       rdy,      // calibration done
    output logic [5:0] trim      // offset-binary trim, 32 = none
);

  // Cycle counts (20 MHz). N0 lets bias, rectifier and the 200 ns filter settle from
  // power-up. The step before bit k is 2^k LSB; Nk lets it settle to about 0.04 LSB at
  // the slowest corner (tau = 4 cycles) before SIG is sampled, so a null that lies close
  // to a tested code is still read on its own side. Bit 5 follows N0 with no step.
  localparam int unsigned N_SETTLE  = 40;
  localparam int unsigned N_SAMPLE  = 3;   // SIG through the two-flop synchroniser, then decide
  localparam int unsigned N_RELEASE = 10;  // outputs settle after the release before RDY (F8)
  localparam logic [5:0]  TRIM_MID  = 6'd32;
  localparam logic [2:0]  MSB       = 3'd5;

  // Settle wait for trim bit k, before the N_SAMPLE cycles.
  function automatic logic [5:0] bit_wait(input logic [2:0] k);
    case (k)
      3'd5:    bit_wait = 6'd24;
      3'd4:    bit_wait = 6'd24;
      3'd3:    bit_wait = 6'd21;
      3'd2:    bit_wait = 6'd18;
      3'd1:    bit_wait = 6'd16;
      default: bit_wait = 6'd13;
    endcase
  endfunction

  typedef enum logic [1:0] {
    ST_SETTLE,   // N0 cycles with TRIM = 32
    ST_SEARCH,   // one trim bit: settle, sample, decide
    ST_RELEASE,  // CAL released, waiting before RDY
    ST_DONE      // RDY = 1, registers frozen
  } state_t;

  state_t     state;
  logic [5:0] count;     // cycles left in this step, minus one
  logic [2:0] bit_k;     // trim bit under test
  logic       en_meta, en_sync;
  logic       sig_meta, sig_sync;

  // Frozen after RDY: every register below is enabled by run. Synthesis keeps the enable as
  // a hold path on each flop (the platform leaves out the kit's clock gate), so the registers
  // keep their values whether the clock runs or stops; only EN low leaves the frozen state.
  logic run;
  assign run = ~rdy;

  // EN release synchroniser: assert asynchronous, release on the second clock edge.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else if (run) begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // SIG synchroniser: the comparator is asynchronous to clk.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      sig_meta <= 1'b0;
      sig_sync <= 1'b0;
    end else if (run) begin
      sig_meta <= sig;
      sig_sync <= sig_meta;
    end
  end

  // Bit k as a mask: keeps the search free of variable part-selects.
  logic [5:0] bit_mask;
  assign bit_mask = 6'b000001 << bit_k;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state   <= ST_SETTLE;
      count   <= 6'(N_SETTLE - 1);
      bit_k   <= MSB;
      trim    <= TRIM_MID;
      cal     <= 1'b1;
      thr_en  <= 1'b0;
      hyst_en <= 1'b0;
      rdy     <= 1'b0;
    end else if (en_sync && run) begin
      if (count != 6'd0) begin
        count <= count - 6'd1;
      end else begin
        case (state)
          ST_SETTLE: begin
            // Bit 5 is already set by TRIM = 32.
            state <= ST_SEARCH;
            count <= bit_wait(MSB) + 6'(N_SAMPLE - 1);
          end
          ST_SEARCH: begin
            // SIG = 1: offset still positive, the bit stays (more reference current
            // pushes SIG to 0). SIG = 0: too much, clear it. Then set the next bit.
            trim <= (sig_sync ? trim : (trim & ~bit_mask)) | (bit_mask >> 1);
            if (bit_k != 3'd0) begin
              bit_k <= bit_k - 3'd1;
              count <= bit_wait(bit_k - 3'd1) + 6'(N_SAMPLE - 1);
            end else begin
              // Last bit decided: release everything together, RDY follows later (F8).
              state   <= ST_RELEASE;
              count   <= 6'(N_RELEASE - 1);
              cal     <= 1'b0;
              thr_en  <= 1'b1;
              hyst_en <= 1'b1;
            end
          end
          ST_RELEASE: begin
            state <= ST_DONE;
            rdy   <= 1'b1;
          end
          default: ;  // ST_DONE: frozen by run = 0
        endcase
      end
    end
  end

  // The one gate between SIG and LOS.
  assign los = ~(rdy & sig);

endmodule
