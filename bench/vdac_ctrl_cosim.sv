// vdac_ctrl behind one input vector and three output vectors for d_cosim
`timescale 1ns / 1ps

// The Icarus shim passes at most 32 bits a port and hangs on a wider one, so
// the 74 outputs are split at bits 32 and 64. d_cosim concatenates ports in
// order, MSB first, and sees them as one [73:0] vector.
module vdac_ctrl_cosim (
  input  logic [14:0]  ctrl_in,
  output logic [73:64] ctrl_out_high,
  output logic [63:32] ctrl_out_middle,
  output logic [31:0]  ctrl_out_low
);

  logic [73:0] ctrl_out;

  vdac_ctrl ctrl (
    .clk       (ctrl_in[0]),
    .rst_n     (ctrl_in[1]),
    .ena       (ctrl_in[2]),
    .enb       (ctrl_in[3]),
    .load      (ctrl_in[4]),
    .addr      (ctrl_in[6:5]),
    .code      (ctrl_in[14:7]),
    .sel_c_a   (ctrl_out[16:0]),
    .sel_f_a   (ctrl_out[32:17]),
    .bias_en_a (ctrl_out[33]),
    .buf_en_a  (ctrl_out[34]),
    .clamp_a   (ctrl_out[35]),
    .readya    (ctrl_out[36]),
    .sel_c_b   (ctrl_out[53:37]),
    .sel_f_b   (ctrl_out[69:54]),
    .bias_en_b (ctrl_out[70]),
    .buf_en_b  (ctrl_out[71]),
    .clamp_b   (ctrl_out[72]),
    .readyb    (ctrl_out[73])
  );

  assign ctrl_out_high   = ctrl_out[73:64];
  assign ctrl_out_middle = ctrl_out[63:32];
  assign ctrl_out_low    = ctrl_out[31:0];

endmodule
