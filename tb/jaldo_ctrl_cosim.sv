`timescale 1ns / 1ps

// one input and one output vector, listed most significant bit first in the deck, because vlnggen does not keep
// the order of named ports
module jaldo_ctrl_cosim (
  input  logic [8:0] in,
  output logic [9:0] out
);

  jaldo_ctrl sequencer (
    .clk(in[0]), .req(in[1]), .rst_n(in[2]), .range_request(in[3]), .trim_request(in[8:4]),
    .en(out[3]), .ready(out[2]), .island_rst_n(out[1]), .iso(out[0]), .range(out[4]), .trim(out[9:5])
  );

endmodule
