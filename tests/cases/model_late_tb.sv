`timescale 1ns / 1fs

// a wake at 1 ma and a step to 5 ma, recorded at fixed times after en
module model_late_case #(parameter real START = 1000.0);
  logic en = 0;
  real vin = 1.8, load = 1e-3, vout, iin;
  real seen [0:3];
  jaldo_model regulator (.en(en), .range(1'b0), .trim(5'd0), .vin(vin), .iload(load), .vout(vout), .iin(iin));

  initial begin
    #(START) en = 1;
    #200 seen[0] = vout;
    #5000 seen[1] = vout;
    load = 5e-3;
    #50 seen[2] = vout;
    #5000 seen[3] = vout;
  end
endmodule

// the same case at 1 us and past 10 s; both must give the same output
module model_late_tb;
  model_late_case #(.START(1000.0)) early ();
  model_late_case #(.START(10.5e9)) late ();

  initial begin
    #(10.5e9 + 20000);
    for (int k = 0; k < 4; k++) begin
      $display("early_%0d = %.9f", k, early.seen[k]);
      $display("late_%0d = %.9f", k, late.seen[k]);
    end
    $display("late_time_s = %.3f", $realtime * 1e-9);
    $display("late_dc_5ma = %.9f", late.regulator.vout_dc(5e-3, 1.8));
    $display("late_settled = %0d", late.regulator.mode == late.regulator.REGULATE);
    $finish;
  end
endmodule
