`timescale 1ns / 1fs

// one wake at 1 ma on each of three codes: 1.000 v untrimmed, 1.000 v at trim +5, 1.200 v untrimmed
module model_range_tb;
  logic en = 0;
  real vin = 1.8, iload = 1e-3;
  real vout [0:2], iin [0:2];
  jaldo_model base (.en(en), .range(1'b0), .trim(5'd0), .vin(vin), .iload(iload), .vout(vout[0]), .iin(iin[0]));
  jaldo_model trimmed (.en(en), .range(1'b0), .trim(5'd5), .vin(vin), .iload(iload), .vout(vout[1]), .iin(iin[1]));
  jaldo_model high (.en(en), .range(1'b1), .trim(5'd0), .vin(vin), .iload(iload), .vout(vout[2]), .iin(iin[2]));

  initial begin
    #1000 en = 1;
    #10000;
    $display("vout_base = %.9f", vout[0]);
    $display("vout_trimmed = %.9f", vout[1]);
    $display("vout_high = %.9f", vout[2]);
    $finish;
  end
endmodule
