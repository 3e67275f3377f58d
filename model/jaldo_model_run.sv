`timescale 1ns / 1fs

// one wake from sleep into a resistor, recorded until vout is within 1 % of its final value for good
module jaldo_model_wake #(parameter bit RANGE = 1'b0, parameter real LOAD_OHM = 1e3);

  logic en = 1'b0;
  real vin, load, vout, iin;
  jaldo_model dut (.en(en), .range(RANGE), .trim(5'd0), .vin(vin), .iload(load), .vout(vout), .iin(iin));
  always @(vout) load = vout / LOAD_OHM;

  localparam int RECORD = 65536;
  real times [0:RECORD-1];
  real values [0:RECORD-1];
  int count = 0;
  bit recording = 0;

  always @(vout)
    if (recording && count < RECORD) begin
      times[count] = $realtime * 1e-9;
      values[count] = vout;
      count++;
    end

  // the band's last crossing, read between the samples on either side of it
  task automatic run(output real settle, output real peak, output real final_v);
    real start, level;
    int last_out;
    load = 0.0;
    #1000;
    start = $realtime * 1e-9;
    recording = 1;
    en = 1'b1;
    #8000;
    recording = 0;
    if (count == RECORD) $fatal(1, "jaldo_model_run: the wake record is full");
    final_v = vout;
    peak = 0.0;
    last_out = -1;
    for (int k = 0; k < count; k++) begin
      if (values[k] > peak) peak = values[k];
      if (values[k] > 1.01 * final_v || values[k] < 0.99 * final_v) last_out = k;
    end
    if (last_out < 0) settle = 0.0;
    else if (last_out == count - 1) $fatal(1, "jaldo_model_run: vout is still outside its band at the end");
    else begin
      level = values[last_out] > final_v ? 1.01 * final_v : 0.99 * final_v;
      settle = times[last_out] + (level - values[last_out]) / (values[last_out + 1] - values[last_out])
               * (times[last_out + 1] - times[last_out]) - start;
    end
  endtask

endmodule

module jaldo_model_run;

  // wake at 1 ma in each range: 1 kohm at 1.000 v, 1.2 kohm at 1.200 v
  jaldo_model_wake #(.RANGE(1'b0), .LOAD_OHM(1e3)) wake ();
  jaldo_model_wake #(.RANGE(1'b1), .LOAD_OHM(1.2e3)) wake12 ();

  // dc at 50 ua, 1 ma and 5 ma, and at 1 ma on either end of the supply
  localparam int POINTS = 5;
  real dc_current [0:POINTS-1] = '{50e-6, 1e-3, 5e-3, 1e-3, 1e-3};
  real dc_supply [0:POINTS-1];
  real dc_vout [0:POINTS-1];
  real dc_iin [0:POINTS-1];
  logic dc_en = 1'b0;

  for (genvar k = 0; k < POINTS; k++) begin : dc
    jaldo_model dut (.en(dc_en), .range(1'b0), .trim(5'd0), .vin(dc_supply[k]), .iload(dc_current[k]),
                     .vout(dc_vout[k]), .iin(dc_iin[k]));
  end

  // load step 0.5 to 5 ma in 100 ns
  logic step_en = 1'b0;
  real step_vin, step_load, step_vout, step_iin;
  jaldo_model step_dut (.en(step_en), .range(1'b0), .trim(5'd0), .vin(step_vin), .iload(step_load),
                        .vout(step_vout), .iin(step_iin));

  // bursts of 200 us at 5 ma every 10 ms
  logic burst_en = 1'b0;
  real burst_vin, burst_load, burst_vout, burst_iin;
  jaldo_model burst_dut (.en(burst_en), .range(1'b0), .trim(5'd0), .vin(burst_vin), .iload(burst_load),
                         .vout(burst_vout), .iin(burst_iin));

  real step_low = 10.0;
  bit step_watch = 0;
  always @(step_vout) if (step_watch && step_vout < step_low) step_low = step_vout;

  real charge = 0.0, last_iin = 0.0, last_change = 0.0;
  always @(burst_iin) begin
    charge = charge + last_iin * ($realtime * 1e-9 - last_change);
    last_iin = burst_iin;
    last_change = $realtime * 1e-9;
  end

  // the first burst's supply current, for the datasheet's plot
  integer burst_record;
  always @(burst_iin or burst_vout)
    if (burst_record != 0 && $realtime < 1e6) $fwrite(burst_record, "%.9e %.9e %.9e\n", $realtime * 1e-9, burst_iin,
                                                      burst_vout);

  task automatic wake_run;
    real settle, peak, final_v, settle12, peak12, final12;
    fork
      wake.run(settle, peak, final_v);
      wake12.run(settle12, peak12, final12);
    join
    $display("wake_us = %.6g", settle * 1e6);
    $display("peak_v = %.6g", peak);
    $display("vout_v = %.6g", final_v);
    $display("wake12_us = %.6g", settle12 * 1e6);
    $display("peak12_v = %.6g", peak12);
    $display("vout12_v = %.6g", final12);
  endtask

  task automatic dc_run;
    #1000 dc_en = 1'b1;
    #20000;
    $display("vout_50ua_v = %.6g", dc_vout[0]);
    $display("vout_1ma_v = %.6g", dc_vout[1]);
    $display("vout_5ma_v = %.6g", dc_vout[2]);
    $display("vout_1v62_v = %.6g", dc_vout[3]);
    $display("vout_1v98_v = %.6g", dc_vout[4]);
  endtask

  task automatic step_run;
    real settled;
    step_load = 0.5e-3;
    #1000 step_en = 1'b1;
    #20000;
    settled = step_vout;
    step_watch = 1;
    for (int k = 1; k <= 10; k++) #10 step_load = 0.5e-3 + 4.5e-3 * k / 10.0;
    #3000;
    $display("undershoot_mv = %.6g", (settled - step_low) * 1e3);
  endtask

  // vout checked at the end of every burst against 1 % of the model's own dc value
  task automatic burst_run;
    int misses = 0;
    real target;
    burst_load = 0.0;
    for (int k = 0; k < 1000; k++) begin
      #10000;
      burst_en = 1'b1;
      burst_load = 5e-3;
      #200000;
      target = burst_dut.vout_dc(burst_load, burst_vin);
      if (!(burst_vout >= 0.99 * target && burst_vout <= 1.01 * target)) begin
        misses++;
        if (misses <= 5) $display("burst %0d ends at %.4f V, not within 1 %% of %.4f V", k, burst_vout, target);
      end
      burst_en = 1'b0;
      burst_load = 0.0;
      #(10e6 - 210000);
    end
    charge = charge + last_iin * ($realtime * 1e-9 - last_change);
    $display("burst_avg_ua = %.6g", charge / ($realtime * 1e-9) * 1e6);
    $display("burst_misses = %0d", misses);
  endtask

  initial begin
    real supply;
    burst_record = $fopen("burst.txt", "w");
    if (burst_record == 0) $fatal(1, "jaldo_model_run: cannot write burst.txt");
    $fwrite(burst_record, "time iin vout\n");
    #0;
    supply = step_dut.p("vin_v");
    wake.vin = supply;
    wake12.vin = supply;
    dc_supply = '{supply, supply, supply, 1.62, 1.98};
    step_vin = supply;
    burst_vin = supply;
    fork
      wake_run();
      dc_run();
      step_run();
      burst_run();
    join
    $display("psrr_10k_db = %.6g", step_dut.rejection_db(1e4));
    $display("psrr_1m_db = %.6g", step_dut.rejection_db(1e6));
    $fclose(burst_record);
    $finish;
  end

endmodule
