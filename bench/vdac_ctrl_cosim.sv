// vdac_ctrl behind one input and one output vector for d_cosim
`timescale 1ns / 1ps

// The Icarus shim passes at most 32 bits a port and hangs on a wider one, so
// the output vector is split at bit 32. d_cosim concatenates ports in order,
// MSB first, and sees the same 37 outputs as from a single [36:0] vector.
module vdac_ctrl_cosim (
  input  logic [11:0]  ctrl_in,
  output logic [36:32] ctrl_out_high,
  output logic [31:0]  ctrl_out_low
);

  logic [36:0] ctrl_out;

  vdac_ctrl ctrl (
    .clk     (ctrl_in[0]),
    .rst_n   (ctrl_in[1]),
    .en      (ctrl_in[2]),
    .load    (ctrl_in[3]),
    .code    (ctrl_in[11:4]),
    .sel_c   (ctrl_out[16:0]),
    .sel_f   (ctrl_out[32:17]),
    .bias_en (ctrl_out[33]),
    .buf_en  (ctrl_out[34]),
    .clamp   (ctrl_out[35]),
    .ready   (ctrl_out[36])
  );

  assign ctrl_out_high = ctrl_out[36:32];
  assign ctrl_out_low  = ctrl_out[31:0];

endmodule
