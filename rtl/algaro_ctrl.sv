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
  // A coarse walk moves the code up or down by 512, 256, ... 32, one decision
  // each, on rotating row sets. A fine search then runs once for every main
  // row set of the partition that weighs each row equally: sets of K rows
  // starting every g rows, g = gcd(K, 16), so 16/g sets. Each fine search
  // starts from the coarse code and moves it by 16, 8, 4, 2 and 1, then by 1
  // for g - 1 more votes, so a wrong early decision is walked back. The code
  // after each of the last g moves of every set is summed: sixteen samples in
  // all at every K, whose mean is the final code. It resolves half a code and
  // averages the comparator's noise (0.92 mV rms, about three codes) down to
  // about one code. Done comes 5 + 16/g * (g + 4) + 2 cycles after reset,
  // 31 at K = 8 and 87 at odd K.

  localparam logic [10:0] MID_SCALE    = 11'd1024;
  localparam logic [10:0] FIRST_STEP   = 11'd512;
  localparam logic [10:0] LAST_COARSE  = 11'd32;
  localparam logic [10:0] FIRST_FINE   = 11'd16;
  localparam int          BINARY_FINE  = 5;
  localparam int          SAMPLES_LOG2 = 4;

  typedef enum logic [2:0] {IDLE, WRITE_ONES, COARSE, FINE, READY} state_t;

  state_t      state;
  logic [3:0]  k_held;
  logic [10:0] code;
  logic [10:0] base;
  logic [10:0] step;
  logic [3:0]  decision;
  logic [3:0]  set_index;
  logic [3:0]  fine_count;
  logic [14:0] code_sum;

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
  wire [3:0] last_set  = 4'((16 / spacing) - 1);
  wire [3:0] last_vote = 4'(BINARY_FINE - 1) + spacing - 4'd1;
  wire [3:0] set_start = 4'(set_index * spacing);

  // --------------------------------------------------------------------------
  // Code moves
  // --------------------------------------------------------------------------
  // dec = 1 means the code is too high. Moves saturate at the code's ends.

  function automatic logic [10:0] move(input logic [10:0] value, input logic [10:0] delta,
                                       input logic down);
    if (down) return (value > delta) ? value - delta : 11'd0;
    else      return (value < 11'd2047 - delta) ? value + delta : 11'd2047;
  endfunction

  wire [10:0] code_next = move(code, step, dec);
  wire [14:0] sum_next  = code_sum + {4'd0, code_next};

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      k_held     <= 4'd4;
      code       <= MID_SCALE;
      base       <= MID_SCALE;
      step       <= FIRST_STEP;
      decision   <= 4'd0;
      set_index  <= 4'd0;
      fine_count <= 4'd0;
      code_sum   <= 15'd0;
      done       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          k_held <= clamp_k(k);
          state  <= WRITE_ONES;
        end

        WRITE_ONES: begin
          code     <= MID_SCALE;
          step     <= FIRST_STEP;
          decision <= 4'd0;
          code_sum <= 15'd0;
          state    <= COARSE;
        end

        COARSE: begin
          code     <= code_next;
          base     <= code_next;
          decision <= decision + 4'd1;
          if (step == LAST_COARSE) begin
            step       <= FIRST_FINE;
            set_index  <= 4'd0;
            fine_count <= 4'd0;
            state      <= FINE;
          end else begin
            step <= step >> 1;
          end
        end

        FINE: begin
          if (fine_count >= 4'(BINARY_FINE - 1)) code_sum <= sum_next;
          if (fine_count == last_vote) begin
            fine_count <= 4'd0;
            step       <= FIRST_FINE;
            code       <= base;
            if (set_index == last_set) begin
              // mean of the sixteen samples, rounded
              code  <= 11'((sum_next + 15'd8) >> SAMPLES_LOG2);
              done  <= 1'b1;
              state <= READY;
            end else begin
              set_index <= set_index + 4'd1;
            end
          end else begin
            code       <= code_next;
            fine_count <= fine_count + 4'd1;
            if (step != 11'd1) step <= step >> 1;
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

  assign trim    = code;
  assign sel     = done;
  assign half_en = done;
  assign rep     = (state == COARSE || state == FINE || state == READY) ? row_set(4'd0, k_held) : 16'd0;

endmodule
