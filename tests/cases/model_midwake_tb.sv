`timescale 1ns / 1fs

// en falls in the middle of the pre-charge at 1 ma; vout must fall to the sleep level and stay, and a later wake must
// settle
module model_midwake_tb;
  logic en = 0;
  real vin = 1.8, iload = 1e-3, vout, iin;
  jaldo_model regulator (.en(en), .range(1'b0), .trim(5'd0), .vin(vin), .iload(iload), .vout(vout), .iin(iin));

  initial begin
    #1000 en = 1;
    #60 en = 0;
    #3000 $display("vout_asleep = %.6f", vout);
    en = 1;
    #5000 $display("vout_awake = %.6f", vout);
    $finish;
  end
endmodule
