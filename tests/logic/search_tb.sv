// ============================================================================
// search_tb.sv  Calibration search against a trim code table
// ============================================================================

`timescale 1ns / 1ps

// The comparator is a behavioural model: dec = 1 when the trim's offset at
// the code, the summed offsets of the enabled main rows and a noise draw
// exceed the target. Offsets are integers in microvolts. The ideal code
// carries every row with weight K/16.
module search_tb;

  localparam int CODES = 2048;

  int table_uv [CODES];
  int row_uv   [16];
  int target_uv, noise_uv, seed, k_value;
  string table_file, rows_file;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  k;
  logic        dec;
  logic [15:0] wsel, mask, rep;
  logic        wbit, sel, half_en, done;
  logic [10:0] trim;

  algaro_ctrl dut (
    .clk, .rst_n, .k, .we(1'b0), .waddr(4'd0), .wdata(1'b0), .dec,
    .wsel, .wbit, .mask, .rep, .sel, .half_en, .done, .trim
  );

  always #20 clk = ~clk;

  // --------------------------------------------------------------------------
  // Inputs
  // --------------------------------------------------------------------------

  int values [CODES];

  task automatic read_ints(input string name, input int count);
    int fd, status;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "cannot open %s", name);
    for (int i = 0; i < count; i++) begin
      status = $fscanf(fd, "%d", values[i]);
      if (status != 1) $fatal(1, "%s: value %0d missing", name, i);
    end
    $fclose(fd);
  endtask

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------

  function automatic int gaussian_uv(input int sigma);
    int sum;
    sum = 0;
    // twelve uniform draws approximate a unit normal
    for (int i = 0; i < 12; i++) sum += $urandom_range(0, 1_000_000);
    return ((sum - 6_000_000) * sigma) / 1_000_000;
  endfunction

  function automatic int rows_uv(input logic [15:0] rows);
    int sum;
    sum = 0;
    for (int r = 0; r < 16; r++) if (rows[r]) sum += row_uv[r];
    return sum;
  endfunction

  // dec settles in the low half, as the comparator's latch does
  always @(negedge clk) begin
    if (rst_n) dec <= (table_uv[trim] + rows_uv(mask) + gaussian_uv(noise_uv)) > target_uv;
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  int cycles;
  int mean_row_uv;

  initial begin
    if (!$value$plusargs("table=%s", table_file)) $fatal(1, "no +table");
    if (!$value$plusargs("target=%d", target_uv)) $fatal(1, "no +target");
    if (!$value$plusargs("k=%d", k_value)) k_value = 8;
    if (!$value$plusargs("noise=%d", noise_uv)) noise_uv = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    read_ints(table_file, CODES);
    for (int i = 0; i < CODES; i++) table_uv[i] = values[i];
    if ($value$plusargs("rows=%s", rows_file)) begin
      read_ints(rows_file, 16);
      for (int r = 0; r < 16; r++) row_uv[r] = values[r];
    end else begin
      for (int r = 0; r < 16; r++) row_uv[r] = 0;
    end
    void'($urandom(seed));
    k = 4'(k_value);
    dec = 1'b0;
    #55 rst_n = 1'b1;

    cycles = 0;
    while (!done && cycles < 200) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) $fatal(1, "done never rose");

    mean_row_uv = 0;
    for (int r = 0; r < 16; r++) mean_row_uv += row_uv[r];
    mean_row_uv = (mean_row_uv * k_value) / 16;
    $display("result code=%0d done_cycles=%0d offset_uv=%0d error_uv=%0d", trim, cycles,
             table_uv[trim], table_uv[trim] + mean_row_uv - target_uv);
    $finish;
  end

endmodule
