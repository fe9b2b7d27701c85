// ============================================================================
// tb_decide.sv  Bench logic: stimulus, trim hold and threshold search
// ============================================================================

`timescale 1ns / 1ps

// Bench only. Holds algaro_ctrl, drives x and the writes after done, holds the
// trim at mid-scale for the untrimmed search and bisects the coupling step.
// d_cosim maps the first node of each list to the vector's top bit, and the
// ports follow one another in the order declared here; no port is wider than
// the 32 bits that the Icarus shim of ngspice 45 holds.
module tb_decide (
  input  logic [6:0]  in_bits,
  output logic [16:0] out_row,   // wsel, wbit
  output logic [27:0] out_cal,   // mask, rep rows 0 to 11
  output logic [13:0] out_ctl,   // sel, half_en, done, trim
  output logic [15:0] out_x,     // x
  output logic [12:0] out_mark   // expect, phase, step
);

  wire       clk   = in_bits[6];
  wire       rst_n = in_bits[5];
  wire [3:0] k     = in_bits[4:1];
  wire       dec   = in_bits[0];

  // --------------------------------------------------------------------------
  // Phases after done
  // --------------------------------------------------------------------------
  // With +decisions_only the searches are left out: at 50 MHz the coupling
  // step cannot land inside the evaluation, and decide50 judges decisions
  // alone.

  localparam int TRIMMED_CYCLES   = 7;
  localparam int UNTRIMMED_CYCLES = 7;
  localparam int DECISION_CYCLES  = 8;

  // Search windows in step codes, one code about 0.2 mV on the bitline (tt),
  // 83 to 160 codes a count for a 19 to 29 mV count at 0.18 to 0.23 mV a
  // code. The trimmed trip sits half a count below the bitline at count K.
  // Outside -136 to -8 the error is beyond 0.2 count for any such count, and
  // the trip is never bracketed, so the figure fails. The untrimmed window
  // spans 128 codes either side of the trimmed trip (0.8 count or more), in
  // 2-code steps as before, because mid-scale errors of either sign have
  // been seen (+0.48 count, and -0.44 with the turn-off dummies).
  localparam logic signed [9:0] TRIMMED_LOW     = -10'sd136;
  localparam logic signed [9:0] TRIMMED_HIGH    = -10'sd8;
  localparam logic signed [9:0] UNTRIMMED_SPAN  = 10'sd128;

  // phase codes read by scripts/decide_measure.py
  typedef enum logic [2:0] {
    CALIBRATE = 3'd0,
    TRIMMED   = 3'd1,
    UNTRIMMED = 3'd2,
    DECIDE    = 3'd3,
    IDLE      = 3'd4,
    READ_K    = 3'd5,
    READ_K1   = 3'd6,
    ZEROS     = 3'd7
  } phase_t;

  typedef enum logic [3:0] {
    S_CALIBRATE, S_READ_K, S_TRIMMED, S_DECIDE, S_READ_K1, S_UNTRIMMED,
    S_WAIT_ROWS, S_WAIT_ZEROS, S_ZEROS, S_FINISHED
  } stage_t;

  logic        we, wdata;
  logic [3:0]  waddr;
  logic [15:0] wsel, mask, rep;
  logic        wbit, sel, half_en, done;
  logic [10:0] trim;

  algaro_ctrl ctrl (
    .clk, .rst_n, .k, .we, .waddr, .wdata, .dec,
    .wsel, .wbit, .mask, .rep, .sel, .half_en, .done, .trim
  );

  logic        searches;
  stage_t      stage;
  phase_t      phase;
  logic [4:0]  cycle;
  logic [3:0]  k_held;
  logic [4:0]  written;
  logic signed [9:0] low, high, trip;
  logic [15:0] x;
  logic        expect_one;

  initial searches = !$test$plusargs("decisions_only");

  wire signed [9:0] middle = (low + high) >>> 1;

  // --------------------------------------------------------------------------
  // Row sets
  // --------------------------------------------------------------------------
  // The searches read rows K to 2K-1 and row 2K, which keep weight 1. Rows
  // 2K+1 to 2K+3 are written to 0 first for the decisions on mixed rows; the
  // rest of rows 2K+1 to K+15, then row 2K, follow for the decision with every
  // row enabled, so that only rows K to 2K-1 hold weight 1 at the end.

  function automatic logic [15:0] rotate_set(input logic [3:0] start, input logic [3:0] count);
    logic [31:0] run;
    run = {16'd0, (16'd1 << count) - 16'd1} << start;
    return run[15:0] | run[31:16];
  endfunction

  function automatic logic [15:0] zero_rows(input logic [3:0] kk);
    return rotate_set(4'(2 * kk + 1), 4'd3);
  endfunction

  function automatic logic [3:0] zero_row(input logic [3:0] kk, input logic [4:0] index);
    if (index == 5'(15 - kk)) return 4'(2 * kk);
    else                      return 4'(2 * kk + 1 + index);
  endfunction

  // Walks from row start and enables rows until count weight-1 rows are on,
  // so weight-0 rows met on the way are enabled too.
  function automatic logic [15:0] decision_set(input logic [3:0] start, input logic [4:0] count,
                                               input logic [15:0] zeros);
    logic [15:0] rows;
    logic [4:0]  ones;
    logic [3:0]  row;
    rows = 16'd0;
    ones = 5'd0;
    row  = start;
    for (int i = 0; i < 16; i++) begin
      if (ones < count) begin
        rows[row] = 1'b1;
        if (!zeros[row]) ones = ones + 5'd1;
      end
      row = row + 4'd1;
    end
    return rows;
  endfunction

  // --------------------------------------------------------------------------
  // Writes
  // --------------------------------------------------------------------------
  // One write a cycle, requested here and made by the logic in the next
  // cycle's high half, ahead of that cycle's read. The first three are due
  // before the decisions on mixed rows; the others wait for the last of
  // those, and row 2K for the read at count K+1 as well. With the searches
  // no write shares a cycle with the reads at K and K+1, because a write in
  // the same cycle moved the bitline at count K by 0.1 to 0.3 mV (tt). Without
  // them the first write goes out in the cycle that done rises, which the
  // logic already accepts.

  wire [4:0] zero_count = 5'(16 - k_held);
  wire       mixed_done = (stage == S_DECIDE && cycle == 5'(DECISION_CYCLES - 1))
                          || stage == S_READ_K1 || stage == S_UNTRIMMED
                          || stage == S_WAIT_ZEROS;
  wire       k1_read    = searches ? (stage == S_READ_K1 || stage == S_WAIT_ZEROS) : mixed_done;
  wire       quiet_next = searches && (stage == S_CALIBRATE
                          || (stage == S_UNTRIMMED && cycle == 5'(UNTRIMMED_CYCLES - 1)));
  wire       write_now  = (stage != S_CALIBRATE || done) && !quiet_next && written < zero_count
                          && (written < 5'd3 || (mixed_done
                              && (written != 5'(15 - k_held) || k1_read)));
  wire [4:0] written_next = written + {4'd0, write_now};

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  // Searches: read K, trimmed search, decisions, untrimmed search, read K+1,
  // all rows. Decisions only: read K, read K+1, decisions, all rows.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage   <= S_CALIBRATE;
      cycle   <= 5'd0;
      k_held  <= 4'd4;
      written <= 5'd0;
      low     <= TRIMMED_LOW;
      high    <= TRIMMED_HIGH;
      trip    <= 10'sd0;
    end else begin
      if (stage == S_CALIBRATE && !done) k_held <= (k < 4'd4) ? 4'd4 : (k > 4'd12) ? 4'd12 : k;
      written <= written_next;
      cycle   <= cycle + 5'd1;
      case (stage)
        S_CALIBRATE: begin
          cycle <= 5'd0;
          if (done) stage <= S_READ_K;
        end

        S_READ_K: begin
          cycle <= 5'd0;
          if (searches) stage <= S_TRIMMED;
          else          stage <= S_READ_K1;
        end

        S_TRIMMED, S_UNTRIMMED: begin
          if (dec) low  <= middle;
          else     high <= middle;
          if (stage == S_TRIMMED && cycle == 5'(TRIMMED_CYCLES - 1)) begin
            trip  <= dec ? middle : low;
            stage <= S_DECIDE;
            cycle <= 5'd0;
          end
          if (stage == S_UNTRIMMED && cycle == 5'(UNTRIMMED_CYCLES - 1)) begin
            stage <= S_READ_K1;
            cycle <= 5'd0;
          end
        end

        S_WAIT_ROWS: begin
          cycle <= 5'd0;
          if (written_next >= 5'd3) stage <= S_DECIDE;
        end

        S_DECIDE: begin
          if (cycle == 5'(DECISION_CYCLES - 1)) begin
            if (searches) begin
              stage <= S_UNTRIMMED;
              low   <= (trip < UNTRIMMED_SPAN - 10'sd256) ? -10'sd256 : trip - UNTRIMMED_SPAN;
              high  <= trip + UNTRIMMED_SPAN;
            end else if (written_next == zero_count) begin
              stage <= S_ZEROS;
            end else begin
              stage <= S_WAIT_ZEROS;
            end
            cycle <= 5'd0;
          end
        end

        S_READ_K1: begin
          cycle <= 5'd0;
          if (searches) begin
            if (written_next == zero_count) stage <= S_ZEROS;
            else                            stage <= S_WAIT_ZEROS;
          end else begin
            if (written_next >= 5'd3) stage <= S_DECIDE;
            else                      stage <= S_WAIT_ROWS;
          end
        end

        S_WAIT_ZEROS: begin
          cycle <= 5'd0;
          if (written_next == zero_count) stage <= S_ZEROS;
        end

        S_ZEROS:  stage <= S_FINISHED;
        default:  cycle <= 5'd0;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // A wait lasts only while writes are still due, with no rows enabled.

  wire searching = stage == S_TRIMMED || stage == S_UNTRIMMED;
  wire [15:0] zeros = zero_rows(k_held);
  wire [4:0]  count = {1'b0, k_held} + {4'd0, cycle[0]};

  always_comb begin
    we         = write_now;
    waddr      = zero_row(k_held, written);
    wdata      = 1'b0;
    x          = 16'd0;
    expect_one = 1'b0;
    phase      = CALIBRATE;
    case (stage)
      S_READ_K:    begin phase = READ_K;    x = rotate_set(k_held, k_held); end
      S_TRIMMED:   begin phase = TRIMMED;   x = rotate_set(k_held, k_held); end
      S_UNTRIMMED: begin phase = UNTRIMMED; x = rotate_set(k_held, k_held); end
      S_READ_K1: begin
        phase      = READ_K1;
        x          = rotate_set(k_held, 4'(k_held + 4'd1));
        expect_one = 1'b1;
      end
      S_DECIDE: begin
        phase      = DECIDE;
        x          = decision_set(4'(3 * cycle), count, zeros);
        expect_one = cycle[0];
      end
      S_ZEROS:     begin phase = ZEROS;     x = 16'hffff; end
      S_CALIBRATE: phase = CALIBRATE;
      default:     phase = IDLE;
    endcase
  end

  // --------------------------------------------------------------------------
  // Comparator noise during calibration
  // --------------------------------------------------------------------------
  // A fixed-seed 32-bit LFSR gives each calibration decision its own step
  // code, the sum of four differences of 3-bit fields: zero mean and 6.5
  // codes rms, about 1.3 mV on the main bitline at 0.2 mV a code, the .noise
  // estimate at ff_hot. It advances 24 bits a cycle, so no code reuses a
  // shifted field. The transient has no noise of its own, and without this
  // the fine search held the latch at its balance point.
  // The code steps at the falling edge, 4 ns before the coupling window opens.
  // Stepped at the rising edge, its bridges switched as the first write pulse
  // began, and ff_hot, K = 4, draw 1 stopped there on 'timestep too small'.

  function automatic logic [31:0] lfsr_advance(input logic [31:0] state);
    for (int i = 0; i < 24; i++)
      state = {state[30:0], 1'b0} ^ (state[31] ? 32'h0040_0007 : 32'd0);
    return state;
  endfunction

  logic [31:0] noise_state;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) noise_state <= 32'h5EED_1D0C;
    else        noise_state <= lfsr_advance(noise_state);

  wire signed [9:0] noise = 10'(noise_state[2:0])   - 10'(noise_state[5:3])
                          + 10'(noise_state[8:6])   - 10'(noise_state[11:9])
                          + 10'(noise_state[14:12]) - 10'(noise_state[17:15])
                          + 10'(noise_state[20:18]) - 10'(noise_state[23:21]);

  wire [10:0] trim_out = (stage == S_UNTRIMMED) ? 11'd1024 : trim;
  wire [8:0]  step     = searching ? 9'(middle + 10'sd256)
                       : (stage == S_CALIBRATE) ? 9'(noise + 10'sd256) : 9'd256;

  assign out_row  = {wsel, wbit};
  assign out_cal  = {mask, rep[11:0]};
  assign out_ctl  = {sel, half_en, done, trim_out};
  assign out_x    = x;
  assign out_mark = {expect_one, phase, step};

endmodule
