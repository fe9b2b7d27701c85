// ============================================================================
// algaro_ctrl.sv  Calibration, K decoding and write control
// ============================================================================

`timescale 1ns / 1ps

module algaro_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  k,
  input  logic        we,
  input  logic [3:0]  waddr,
  input  logic        wdata,
  input  logic        dec,
  output logic [15:0] wsel,
  output logic        wbit,
  output logic [15:0] mask,
  output logic [15:0] rep,
  output logic        sel,
  output logic        half_en,
  output logic        done,
  output logic [10:0] trim
);

  // --------------------------------------------------------------------------
  // Search plan
  // --------------------------------------------------------------------------
  // The trim's fine segment (bits 4 to 0) spans a little more than one step
  // of bit 5, so a code number is a monotonic measure of the offset only
  // inside one fine segment. A successive approximation sets bits 10 to 5,
  // one decision each, on rotating row sets, each trial with the fine value
  // at 2 so that the chosen segment holds the trip with a margin at both
  // ends; the trim's overlap lets the lower bits correct a wrong decision.
  // A fine search then runs once for every main row set of the partition
  // that weighs each row equally: sets of K rows starting every g rows,
  // g = gcd(K, 16), so 16/g sets. Each moves the fine value from 16 by 8, 4,
  // 2 and 1, then by 1 for s - 1 more votes, within 0 to 31, so a wrong early
  // decision is walked back. The fine value after each of the last s moves
  // of every set is summed, s = g/2 (one at odd K), so eight samples in all,
  // sixteen at odd K, and their mean is the final fine value. It resolves
  // half a code and averages the comparator's noise (0.92 mV rms, about three
  // codes) down to about one code. Done comes 8 + 16/g * (s + 3) cycles after
  // reset: 22 at K = 8, 28 at K = 4 and 12, 40 at K = 6 and 10, 72 at odd K.

  localparam logic [5:0] COARSE_FIRST = 6'd32;
  localparam logic [4:0] FINE_TRIAL   = 5'd2;
  localparam logic [4:0] FINE_START   = 5'd16;
  localparam logic [4:0] FINE_STEP    = 5'd8;
  localparam int         BINARY_FINE  = 4;

  typedef enum logic [2:0] {IDLE, WRITE_ONES, COARSE, FINE, READY} state_t;

  state_t      state;
  logic [3:0]  k_held;
  logic [5:0]  coarse;
  logic [5:0]  coarse_bit;
  logic [4:0]  fine;
  logic [4:0]  fine_step;
  logic [3:0]  decision;
  logic [3:0]  set_index;
  logic [3:0]  fine_count;
  logic [8:0]  fine_sum;

  // --------------------------------------------------------------------------
  // K clamp
  // --------------------------------------------------------------------------

  function automatic logic [3:0] clamp_k(input logic [3:0] value);
    if (value < 4'd4)       return 4'd4;
    else if (value > 4'd12) return 4'd12;
    else                    return value;
  endfunction

  // --------------------------------------------------------------------------
  // Row sets
  // --------------------------------------------------------------------------
  // Rows start .. start+K-1, modulo 16.

  function automatic logic [15:0] row_set(input logic [3:0] start, input logic [3:0] count);
    logic [31:0] run;
    run = {16'd0, (16'd1 << count) - 16'd1} << start;
    return run[15:0] | run[31:16];
  endfunction

  // gcd(K, 16) for K from 4 to 12
  function automatic logic [3:0] set_spacing(input logic [3:0] count);
    if (count[0])      return 4'd1;
    else if (count[1]) return 4'd2;
    else if (count[2]) return 4'd4;
    else               return 4'd8;
  endfunction

  wire [3:0] spacing   = set_spacing(k_held);
  wire [3:0] samples   = spacing[0] ? 4'd1 : spacing >> 1;
  wire [3:0] last_set  = 4'((16 / spacing) - 1);
  wire [3:0] last_vote = 4'(BINARY_FINE - 1) + samples - 4'd1;
  wire [3:0] set_start = 4'(set_index * spacing);

  // mean of eight samples, or of sixteen at odd K, rounded
  function automatic logic [4:0] mean_fine(input logic [8:0] sum, input logic sixteen);
    if (sixteen) return 5'((sum + 9'd8) >> 4);
    else         return 5'((sum + 9'd4) >> 3);
  endfunction

  // --------------------------------------------------------------------------
  // Moves
  // --------------------------------------------------------------------------
  // dec = 1 means the code is too high. Fine moves saturate at 0 and 31.

  wire [5:0] coarse_trial = coarse | coarse_bit;

  function automatic logic [4:0] move_fine(input logic [4:0] value, input logic [4:0] delta,
                                           input logic down);
    if (down) return (value > delta) ? value - delta : 5'd0;
    else      return (value < 5'd31 - delta) ? value + delta : 5'd31;
  endfunction

  wire [4:0] fine_next = move_fine(fine, fine_step, dec);
  wire [8:0] sum_next  = fine_sum + {4'd0, fine_next};

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      k_held      <= 4'd4;
      coarse      <= 6'd0;
      coarse_bit  <= COARSE_FIRST;
      fine        <= FINE_START;
      fine_step   <= FINE_STEP;
      decision    <= 4'd0;
      set_index   <= 4'd0;
      fine_count  <= 4'd0;
      fine_sum    <= 9'd0;
      done        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          k_held <= clamp_k(k);
          state  <= WRITE_ONES;
        end

        WRITE_ONES: begin
          coarse      <= 6'd0;
          coarse_bit  <= COARSE_FIRST;
          fine        <= FINE_START;
          decision    <= 4'd0;
          fine_sum    <= 9'd0;
          state       <= COARSE;
        end

        COARSE: begin
          if (!dec) coarse <= coarse_trial;
          coarse_bit <= coarse_bit >> 1;
          decision   <= decision + 4'd1;
          if (coarse_bit == 6'd1) begin
            fine_step  <= FINE_STEP;
            set_index  <= 4'd0;
            fine_count <= 4'd0;
            state      <= FINE;
          end
        end

        FINE: begin
          if (fine_count >= 4'(BINARY_FINE - 1)) fine_sum <= sum_next;
          if (fine_count == last_vote) begin
            fine_count <= 4'd0;
            fine_step  <= FINE_STEP;
            if (set_index == last_set) begin
              fine  <= mean_fine(sum_next, spacing[0]);
              done  <= 1'b1;
              state <= READY;
            end else begin
              fine      <= FINE_START;
              set_index <= set_index + 4'd1;
            end
          end else begin
            fine       <= fine_next;
            fine_count <= fine_count + 4'd1;
            if (fine_step != 5'd1) fine_step <= fine_step >> 1;
          end
        end

        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wsel <= 16'd0;
      wbit <= 1'b0;
    end else if (state == IDLE) begin
      wsel <= 16'hffff;
      wbit <= 1'b1;
    end else if (state == READY && we) begin
      wsel <= 16'd1 << waddr;
      wbit <= wdata;
    end else begin
      wsel <= 16'd0;
      wbit <= 1'b0;
    end
  end

  always_comb begin
    case (state)
      COARSE:  mask = row_set(decision, k_held);
      FINE:    mask = row_set(set_start, k_held);
      default: mask = 16'd0;
    endcase
  end

  assign trim    = (state == COARSE) ? {coarse_trial, FINE_TRIAL} : {coarse, fine};
  assign sel     = done;
  assign half_en = done;
  assign rep     = (state == COARSE || state == FINE || state == READY) ? row_set(4'd0, k_held) : 16'd0;

endmodule
