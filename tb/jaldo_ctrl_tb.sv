`timescale 1ns / 1ps

module jaldo_ctrl_tb;

  localparam real PERIOD = 250.0;
  localparam real BAND = 0.03;
  localparam real UNDERSHOOT = 0.120;
  localparam real SETTLE = 2000.0;
  localparam real TICK = 10.0;

  // limits of the circuit that the built counts must meet
  localparam real WAKE_LIMIT = 2000.0;
  localparam real SLEEP_ENTRY = 466.0;

  // half as long again as the en filter's slowest sleep entry (ss -20 c 1.62 v), which leaves time for the
  // vg clamp and for the filter's spread between samples
  localparam real EN_LOW_MIN = 1.5 * SLEEP_ENTRY;

  // a bench budget, not a limit: synchroniser, an off time and a wake with room to spare
  localparam real REACH = 5000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic req = 1'b0;
  logic range_request = 1'b0;
  logic [4:0] trim_request = '0;
  logic en, ready, island_rst_n, iso, range;
  logic [4:0] trim;
  real vin, iload, vout, iin;

  jaldo_ctrl dut (
    .clk(clk), .rst_n(rst_n), .req(req), .range_request(range_request), .trim_request(trim_request),
    .en(en), .ready(ready), .island_rst_n(island_rst_n), .iso(iso), .range(range), .trim(trim)
  );

  jaldo_model regulator (.en(en), .range(range), .trim(trim), .vin(vin), .iload(iload), .vout(vout), .iin(iin));

  always #(PERIOD / 2) clk = ~clk;

  // failure count
  int failures = 0;
  int bursts = 0;
  int samples = 0;
  real worst_error = 0.0;
  real worst_dip = 0.0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("%0.1f ns: %s", $realtime, message);
    if (failures == 30) $display("further failures counted, not printed");
  endtask

  // a condition that holds for a while counts once, when it starts
  logic [7:0] failing = '0;

  task automatic judge(input int index, input logic bad, input string message);
    if (bad && !failing[index]) fail(message);
    failing[index] = bad;
  endtask

  // event times
  real en_rise = -1.0e12, en_fall = -1.0e12;
  real ready_fall = -1.0e12, iso_rise = -1.0e12, release_fall = -1.0e12;
  real req_rise = -1.0e12, reset_release = -1.0e12;
  real edge_end = -1.0e12;
  logic edge_active = 1'b0;

  always @(posedge req) req_rise = $realtime;
  always @(posedge rst_n) reset_release = $realtime;
  always @(negedge ready) ready_fall = $realtime;
  always @(posedge iso) iso_rise = $realtime;
  always @(negedge island_rst_n) release_fall = $realtime;

  // output during a load edge and after it
  task automatic check_vout;
    logic settled;
    real level, error;

    level = range === 1'b1 ? 1.200 : 1.000;
    settled = !edge_active && $realtime - edge_end >= SETTLE;
    error = vout - level;
    if (ready === 1'b1 && settled) begin
      samples++;
      if (error < 0) error = -error;
      if (error > worst_error) worst_error = error;
    end
    if (ready === 1'b1 && !settled && level - vout > worst_dip) worst_dip = level - vout;

    // written so that a NaN fails
    judge(0, ready === 1'b1 && settled && !(vout >= level * (1 - BAND) && vout <= level * (1 + BAND)),
          $sformatf("VOUT %.4f V outside %.3f V +-3 %% with READY high", vout, level));
    judge(1, ready === 1'b1 && !settled && !(vout >= level - UNDERSHOOT),
          $sformatf("VOUT %.4f V more than 120 mV under %.3f V after a load edge", vout, level));
  endtask

  always @(vout or ready) check_vout();
  always #(TICK) check_vout();

  // release only while enabled
  always @(en or ready or island_rst_n or iso)
    judge(2, en !== 1'b1 && (ready !== 1'b0 || island_rst_n !== 1'b0 || iso !== 1'b1),
          $sformatf("en %b with ready %b, island_rst_n %b, iso %b", en, ready, island_rst_n, iso));

  // isolation and reset at least a clock before EN falls, unless rst_n forces all at once
  always @(negedge en) begin
    real fall;

    fall = $realtime;
    en_fall = fall;
    if (rst_n === 1'b1) begin
      #1;
      if (ready !== 1'b0 || iso !== 1'b1 || island_rst_n !== 1'b0)
        fail("EN fell with READY high, the island released or isolation off");
      else if (fall - ready_fall < PERIOD - 1 || fall - iso_rise < PERIOD - 1 || fall - release_fall < PERIOD - 1)
        fail($sformatf("EN fell %.1f ns after READY, isolation or reset, less than a clock",
                       fall - (ready_fall > iso_rise ? ready_fall : iso_rise)));
    end
  end

  // every low en a whole sleep entry, every wake within the regulator's wake limit
  always @(posedge en) begin
    en_rise = $realtime;
    if (en_rise - en_fall < EN_LOW_MIN)
      fail($sformatf("EN low for %.1f ns, under %.1f ns", en_rise - en_fall, EN_LOW_MIN));
  end

  task automatic check_wake(input string name);
    real elapsed;

    elapsed = $realtime - en_rise;
    if (en !== 1'b1 || elapsed < WAKE_LIMIT)
      fail($sformatf("%s %.1f ns after EN rose, under the wake limit of %.1f ns", name, elapsed, WAKE_LIMIT));
  endtask

  always @(posedge ready) begin
    bursts++;
    check_wake("READY");
  end
  always @(posedge island_rst_n) check_wake("island reset release");
  always @(negedge iso) check_wake("isolation release");

  // range and trim: never changed with en high, and every wake on the code requested before it
  real request_change = -1.0e12;
  int code_checks = 0;

  always @(range_request or trim_request) request_change = $realtime;

  always @(range or trim)
    if (en === 1'b1 && rst_n === 1'b1)
      fail($sformatf("RANGE %b TRIM %b loaded with EN high", range, trim));

  always @(posedge en)
    if ($realtime - request_change > 2 * PERIOD) begin
      code_checks++;
      if (range !== range_request || trim !== trim_request)
        fail($sformatf("EN rose on RANGE %b TRIM %b, not the requested %b %b", range, trim, range_request,
                       trim_request));
    end

  // every request held long enough reaches READY
  always #(TICK) begin
    real since;

    since = req_rise > reset_release ? req_rise : reset_release;
    judge(3, req === 1'b1 && rst_n === 1'b1 && $realtime - since > REACH && ready !== 1'b1,
          $sformatf("request held %.1f ns without READY", $realtime - since));
  end

  // load edges of 100 ns, as five steps
  task automatic load_edge(input real target);
    real start;

    start = iload;
    edge_active = 1'b1;
    for (int step = 1; step <= 5; step++) begin
      iload = start + (target - start) * step / 5.0;
      #20;
    end
    edge_end = $realtime;
    edge_active = 1'b0;
  endtask

  // ramps of 10 us, in 100 ns steps
  task automatic load_ramp(input real target);
    real start;

    start = iload;
    for (int step = 1; step <= 100; step++) begin
      #100;
      iload = start + (target - start) * step / 100.0;
    end
  endtask

  real pulses[6] = '{60.0, 180.0, 410.0, 930.0, 1550.0, 2270.0};

  task automatic wait_ready(input real limit);
    real start;

    start = $realtime;
    while (ready !== 1'b1 && $realtime - start < limit) #(TICK);
  endtask

  task automatic wait_sleep;
    while (en !== 1'b0) #(TICK);
    #(REACH);
  endtask

  // stimulus
  initial begin
    string params;

    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "no +vin=VOLTS");
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    iload = 0.5e-3;

    // power-on reset, asserted at time zero as an event so that the flops see it, released between clock edges
    rst_n = 1'b0;
    #1013 rst_n = 1'b1;
    #987;

    // one long burst with load steps and ramps
    #37 req = 1'b1;
    wait_ready(REACH);
    #3000;
    load_edge(5e-3);
    #6000;
    load_edge(0.5e-3);
    #6000;
    load_ramp(50e-6);
    #3000;
    load_ramp(5e-3);
    #3000;
    load_ramp(50e-6);
    #3000;
    load_edge(0.5e-3);

    // a new range and trim in regulation wait for the next sleep
    #1000;
    range_request = 1'b1;
    trim_request = 5'd3;
    #3000;
    if (range !== 1'b0 || trim !== 5'd0) fail("RANGE or TRIM followed its request in regulation");
    req = 1'b0;
    wait_sleep();

    // request pulses shorter than the wake, one under a clock
    foreach (pulses[index]) begin
      #(3000 + 29 * index) req = 1'b1;
      #(pulses[index]) req = 1'b0;
    end
    wait_sleep();

    // request falling mid-wake
    #2111 req = 1'b1;
    @(posedge en);
    #(5 * PERIOD + 41) req = 1'b0;
    wait_sleep();

    // request back during the minimum off time, after a full burst
    #1503 req = 1'b1;
    wait_ready(REACH);
    #3000 req = 1'b0;
    @(negedge en);
    #(PERIOD / 2 + 17) req = 1'b1;
    wait_ready(REACH);
    #3000;

    // a low request of about one clock in regulation
    req = 1'b0;
    #(PERIOD + 23) req = 1'b1;
    @(negedge ready);
    wait_ready(REACH);
    #3000 req = 1'b0;
    wait_sleep();

    // back to the 1.000 v range, trimmed down, requested in the off time
    #1709 req = 1'b1;
    wait_ready(REACH);
    #3000 req = 1'b0;
    @(negedge en);
    range_request = 1'b0;
    trim_request = -5'sd2;
    wait_sleep();

    // reset in the wake, request held
    #1709 req = 1'b1;
    @(posedge en);
    #(4 * PERIOD + 31) rst_n = 1'b0;
    #300 rst_n = 1'b1;
    wait_ready(REACH);
    #3000;

    // reset in regulation, shorter than a clock, at 5 mA
    load_edge(5e-3);
    #3000 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    wait_ready(REACH);
    #3000;
    load_edge(0.5e-3);
    #3000 req = 1'b0;
    wait_sleep();
    #3000;

    if (bursts == 0) fail("READY never rose");
    if (samples == 0) fail("no VOUT sample was taken with READY high");
    if (code_checks < 5) fail($sformatf("only %0d wakes checked for their range and trim", code_checks));
    $display("bursts = %0d", bursts);
    $display("vout_err_mv = %.3f", worst_error * 1e3);
    $display("undershoot_mv = %.3f", worst_dip * 1e3);
    $display("failures = %0d", failures);
    $finish;
  end

  // time-out
  initial begin
    #1_000_000;
    fail("time-out of the bench");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
