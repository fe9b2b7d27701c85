// ============================================================================
// algaro_ctrl_cosim.sv  algaro_ctrl as one input and one output vector
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps the first node of each list to the vector's top bit, and the
// ports follow one another in the order declared here. The Icarus shim of
// ngspice 45 holds a port in one 32-bit word and loops for ever on a wider
// one, so the outputs go out as three vectors of at most 32 bits.
module algaro_ctrl_cosim (
  input  logic [12:0] in_bits,
  output logic [16:0] out_row,   // wsel, wbit
  output logic [27:0] out_cal,   // mask, rep rows 0 to 11
  output logic [13:0] out_ctl    // sel, half_en, done, trim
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

  assign out_row = {wsel, wbit};
  assign out_cal = {mask, rep[11:0]};
  assign out_ctl = {sel, half_en, done, trim};

endmodule
