`timescale 1ps / 1ps

// one input and one output vector for d_cosim
// The deck lists each vector from its most significant bit.
module loop_cosim (
  input  logic [15:0] din,
  output logic [16:0] dout
);

  logic [6:0] fine;
  logic       tracking;
  logic       acquiring;
  logic       at_rail;
  logic       rail_high;
  logic [5:0] rail_cycles;

  loop_filter filter (
    .clk            (din[15]),
    .rst_n          (din[14]),
    .early          (din[13]),
    .start          (din[12]),
    .start_tracking (din[11]),
    .preset         (din[10:4]),
    .kick           (din[3:0]),
    .fine           (fine),
    .tracking       (tracking),
    .acquiring      (acquiring),
    .at_rail        (at_rail),
    .rail_high      (rail_high),
    .rail_cycles    (rail_cycles)
  );

  assign dout = {fine, tracking, acquiring, at_rail, rail_high, rail_cycles};

endmodule
