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

  localparam int SEARCH_CYCLES   = 8;
  localparam int DECISION_CYCLES = 8;

  typedef enum logic [2:0] {
    CALIBRATE = 3'd0,
    TRIMMED   = 3'd1,
    UNTRIMMED = 3'd2,
    DECIDE    = 3'd3,
    FINISHED  = 3'd4
  } phase_t;

  logic        we, wdata;
  logic [3:0]  waddr;
  logic [15:0] wsel, mask, rep;
  logic        wbit, sel, half_en, done;
  logic [10:0] trim;

  algaro_ctrl ctrl (
    .clk, .rst_n, .k, .we, .waddr, .wdata, .dec,
    .wsel, .wbit, .mask, .rep, .sel, .half_en, .done, .trim
  );

  phase_t      phase;
  logic [4:0]  cycle;
  logic [3:0]  k_held;
  logic signed [9:0] low, high;
  logic [15:0] x;
  logic        expect_one;

  wire signed [9:0] middle = (low + high) >>> 1;

  // --------------------------------------------------------------------------
  // Row sets
  // --------------------------------------------------------------------------
  // Weight-0 rows are 2K+1, 2K+2 and 2K+3 modulo 16: outside rows K to 2K-1,
  // and outside row 2K, which the count K+1 read adds to them.

  function automatic logic [15:0] rotate_set(input logic [3:0] start, input logic [3:0] count);
    logic [31:0] run;
    run = {16'd0, (16'd1 << count) - 16'd1} << start;
    return run[15:0] | run[31:16];
  endfunction

  function automatic logic [15:0] zero_rows(input logic [3:0] kk);
    return rotate_set(4'(2 * kk + 1), 4'd3);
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
  // Sequencer
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= CALIBRATE;
      cycle  <= 5'd0;
      k_held <= 4'd4;
      low    <= -10'sd256;
      high   <= 10'sd256;
    end else begin
      if (phase == CALIBRATE && !done) k_held <= (k < 4'd4) ? 4'd4 : (k > 4'd12) ? 4'd12 : k;
      case (phase)
        CALIBRATE: if (done) begin
          phase <= TRIMMED;
          cycle <= 5'd0;
        end

        TRIMMED, UNTRIMMED: begin
          if (cycle != 5'd0) begin
            if (dec) low  <= middle;
            else     high <= middle;
          end
          if (cycle == SEARCH_CYCLES) begin
            if (phase == TRIMMED) phase <= UNTRIMMED;
            else                  phase <= DECIDE;
            cycle <= 5'd0;
            low   <= -10'sd256;
            high  <= 10'sd256;
          end else begin
            cycle <= cycle + 5'd1;
          end
        end

        DECIDE: begin
          if (cycle == DECISION_CYCLES - 1) phase <= FINISHED;
          cycle <= cycle + 5'd1;
        end

        default: ;
      endcase
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  // Search cycles 1 to 8 each test middle. Cycle 0 of the trimmed search
  // reads the bitline at count K and that of the untrimmed one at count K+1,
  // both on rows from K up and with no step.

  wire searching = (phase == TRIMMED || phase == UNTRIMMED) && cycle != 5'd0;
  wire [15:0] zeros = zero_rows(k_held);
  wire [4:0]  count = {1'b0, k_held} + {4'd0, cycle[0]};

  always_comb begin
    we         = 1'b0;
    waddr      = 4'd0;
    wdata      = 1'b0;
    x          = 16'd0;
    expect_one = 1'b0;
    if (phase == TRIMMED && cycle < 5'd3) begin
      we    = 1'b1;
      waddr = 4'(2 * k_held + 1 + cycle);
    end
    if (phase == TRIMMED || phase == UNTRIMMED)
      x = rotate_set(k_held, k_held);
    if (phase == UNTRIMMED && cycle == 5'd0)
      x = rotate_set(k_held, 4'(k_held + 4'd1));
    if (phase == DECIDE) begin
      x          = decision_set(4'(3 * cycle), count, zeros);
      expect_one = cycle[0];
    end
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

  wire [10:0] trim_out = (phase == UNTRIMMED) ? 11'd1024 : trim;
  wire [8:0]  step     = searching ? 9'(middle + 10'sd256)
                       : (phase == CALIBRATE) ? 9'(noise + 10'sd256) : 9'd256;

  assign out_row  = {wsel, wbit};
  assign out_cal  = {mask, rep[11:0]};
  assign out_ctl  = {sel, half_en, done, trim_out};
  assign out_x    = x;
  assign out_mark = {expect_one, phase, step};

endmodule
