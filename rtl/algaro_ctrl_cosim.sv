// ============================================================================
// algaro_ctrl_cosim.sv  algaro_ctrl as one input and one output vector
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the vector's top bit.
module algaro_ctrl_cosim (
  input  logic [12:0] in_bits,
  output logic [62:0] out_bits
);

  logic [15:0] wsel, mask, rep;
  logic        wbit, sel, half_en, done;
  logic [10:0] trim;

  algaro_ctrl ctrl (
    .clk     (in_bits[12]),
    .rst_n   (in_bits[11]),
    .k       (in_bits[10:7]),
    .we      (in_bits[6]),
    .waddr   (in_bits[5:2]),
    .wdata   (in_bits[1]),
    .dec     (in_bits[0]),
    .wsel    (wsel),
    .wbit    (wbit),
    .mask    (mask),
    .rep     (rep),
    .sel     (sel),
    .half_en (half_en),
    .done    (done),
    .trim    (trim)
  );

  assign out_bits = {wsel, wbit, mask, rep, sel, half_en, done, trim};

endmodule
