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
  // Trim bits 10 to 1 are searched, bit 0 is the half step added at done.
  // Bits 10 to 4 take one decision each, bits 3 to 1 a majority of three.

  localparam int TRIM_BITS  = 11;
  localparam int SINGLE_MSB = 10;
  localparam int SINGLE_LSB = 4;
  localparam int VOTES      = 3;
  localparam logic [10:0] MID_SCALE = 11'd1024;

  typedef enum logic [1:0] {IDLE, WRITE_ONES, SEARCH, READY} state_t;

  state_t      state;
  logic [3:0]  k_held;
  logic [3:0]  bit_index;
  logic [1:0]  vote_count;
  logic [1:0]  ones_count;
  logic [3:0]  decision;
  logic [10:0] code;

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
  // Rows start .. start+K-1, modulo 16. For K a multiple of four the start
  // steps by four, otherwise by one, so every main row carries equal weight.

  function automatic logic [15:0] row_set(input logic [3:0] start, input logic [3:0] count);
    logic [31:0] run;
    run = {16'd0, (16'd1 << count) - 16'd1} << start;
    return run[15:0] | run[31:16];
  endfunction

  function automatic logic [3:0] rotation(input logic [3:0] index, input logic [3:0] count);
    if (count[1:0] == 2'b00) return {index[1:0], 2'b00};
    else                     return index;
  endfunction

  function automatic logic majority_is_one(input logic [1:0] ones);
    return ones >= 2'd2;
  endfunction

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------

  wire last_vote    = (bit_index >= SINGLE_LSB) || (vote_count == VOTES - 1);
  wire [1:0] ones_now = ones_count + {1'b0, dec};
  wire keep_bit     = (bit_index >= SINGLE_LSB) ? !dec : !majority_is_one(ones_now);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      k_held     <= 4'd4;
      bit_index  <= 4'd0;
      vote_count <= 2'd0;
      ones_count <= 2'd0;
      decision   <= 4'd0;
      code       <= MID_SCALE;
      done       <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          k_held <= clamp_k(k);
          state  <= WRITE_ONES;
        end

        WRITE_ONES: begin
          bit_index  <= SINGLE_MSB[3:0];
          vote_count <= 2'd0;
          ones_count <= 2'd0;
          decision   <= 4'd0;
          code       <= 11'd1 << SINGLE_MSB;
          state      <= SEARCH;
        end

        SEARCH: begin
          decision <= decision + 4'd1;
          if (!last_vote) begin
            vote_count <= vote_count + 2'd1;
            ones_count <= ones_now;
          end else begin
            vote_count <= 2'd0;
            ones_count <= 2'd0;
            if (bit_index == 4'd1) begin
              code  <= (keep_bit ? code : code & ~(11'd1 << bit_index)) | 11'd1;
              done  <= 1'b1;
              state <= READY;
            end else begin
              code      <= (keep_bit ? code : code & ~(11'd1 << bit_index))
                           | (11'd1 << (bit_index - 4'd1));
              bit_index <= bit_index - 4'd1;
            end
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

  wire searching = (state == SEARCH);

  assign trim    = code;
  assign sel     = done;
  assign half_en = done;
  assign rep     = (state == SEARCH || state == READY) ? row_set(4'd0, k_held) : 16'd0;
  assign mask    = searching ? row_set(rotation(decision, k_held), k_held) : 16'd0;

endmodule
