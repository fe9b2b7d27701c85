// ============================================================================
// decide_sequence_tb.sv  Decide bench logic against an ideal column
// ============================================================================

`timescale 1ns / 1ps

// The column is ideal: the main bitline sits at the count of enabled weight-1
// rows, less the coupling step at +code/codes counts; dec = 1 when that level
// exceeds K + 0.5 + the threshold error (+error with the calibrated trim,
// +untrimmed with the trim at mid-scale). Calibration decisions alternate.
module decide_sequence_tb;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        dec = 1'b0;
  logic [3:0]  k;
  logic [16:0] out_row;
  logic [27:0] out_cal;
  logic [13:0] out_ctl;
  logic [15:0] out_x;
  logic [12:0] out_mark;

  tb_decide bench (.in_bits({clk, rst_n, k, dec}), .out_row, .out_cal, .out_ctl, .out_x, .out_mark);

  logic [15:0] weights = 16'hffff;
  logic        wrote;
  int   k_value, codes, failures, edges, first, last, ones, zeros_on;
  int   phase, step, strobes [8];
  int   low [8], high [8];
  real  error, untrimmed, level, trip;

  wire [15:0] wsel = out_row[16:1];

  initial begin
    if (!$value$plusargs("k=%d", k_value)) k_value = 8;
    if (!$value$plusargs("codes=%d", codes)) codes = 85;
    if (!$value$plusargs("error=%f", error)) error = 0.0;
    if (!$value$plusargs("untrimmed=%f", untrimmed)) untrimmed = 0.3;
    k = 4'(k_value);
    for (int p = 0; p < 8; p++) begin
      strobes[p] = 0;
      low[p]     = -1000;
      high[p]    = 1000;
    end
    #50.5 rst_n = 1'b1;
  end

  always #20 clk = ~clk;

  function automatic bit in_rows(input int row, input int start, input int count);
    return ((row - start + 16) % 16) < count;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL edge %0d phase %0d: %s", edges, phase, what);
  endtask

  // writes made in the high half
  always @(posedge clk) begin
    edges++;
    #1;
    wrote = bench.done && wsel != 16'd0;
    if (wrote)
      for (int r = 0; r < 16; r++) if (wsel[r]) weights[r] = out_row[0];
  end

  // read in the low half, decision held until the next one
  always @(negedge clk) begin
    #5;
    phase = out_mark[11:9];
    step  = int'(out_mark[8:0]) - 256;
    ones = 0;
    zeros_on = 0;
    for (int r = 0; r < 16; r++) begin
      if (out_x[r] && weights[r])  ones++;
      if (out_x[r] && !weights[r]) zeros_on++;
    end
    if (phase == 0) begin
      dec = edges[0];
    end else if (phase != 4) begin
      strobes[phase]++;
      if (first == 0) first = edges;
      last = edges;
      for (int r = 0; r < 16; r++)
        if (in_rows(r, k_value, k_value + 1) && !weights[r] && phase != 3 && phase != 7)
          fail($sformatf("row %0d of the searches holds 0", r));
      trip = k_value + 0.5 + ((phase == 2) ? untrimmed : error);
      level = ones - real'(step) / codes;
      dec = level > trip;
      case (phase)
        1, 2: begin
          if (ones != k_value || zeros_on != 0) fail("search not on rows K to 2K-1");
          if (dec) low[phase] = step;
          else     high[phase] = step;
        end
        3: if (ones != k_value + out_mark[12]) fail("decision count");
        5: if (ones != k_value || zeros_on != 0 || step != 0) fail("read at K");
        6: if (ones != k_value + 1 || zeros_on != 0 || step != 0 || !out_mark[12]) fail("read at K+1");
        7: if (ones != k_value || zeros_on != 16 - k_value || out_x != 16'hffff) fail("all rows");
        default: ;
      endcase
      if ((phase == 5 || phase == 6) && bench.searches && wrote) fail("write beside a read at K or K+1");
      if (phase == 2 && out_ctl[10:0] != 11'd1024) fail("untrimmed search off mid-scale");
      if (phase != 2 && out_ctl[10:0] != bench.trim) fail("trim not the calibrated one");
      if ((phase == 3 || phase >= 5) && dec != out_mark[12]) fail("wrong decision");
    end
  end

  initial begin
    #4000;
    $display("result k=%0d cycles=%0d trimmed=%0d untrimmed=%0d decide=%0d read_k=%0d read_k1=%0d zeros=%0d trimmed_low=%0d trimmed_high=%0d untrimmed_low=%0d untrimmed_high=%0d failures=%0d",
             k_value, last - first + 1, strobes[1], strobes[2], strobes[3], strobes[5], strobes[6],
             strobes[7], low[1], high[1], low[2], high[2], failures);
    $finish;
  end

endmodule
