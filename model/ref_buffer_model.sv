`timescale 1ps / 1fs

module ref_buffer_model (
  input  logic ref_in,
  output logic ref_out = 1'b0
);

  always @(ref_in)
    if (params.ready)
      ref_out <= #(params.ref_delay_s * 1e12) ref_in;

endmodule
