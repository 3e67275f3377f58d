`timescale 1ns / 1ps

module jaldo_ctrl_reset_tb;

  localparam real PERIOD = 250.0;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic req = 1'bx;
  logic running = 1'b0;
  logic range_request = 1'b1;
  logic [4:0] trim_request = 5'b10101;
  logic en, ready, island_rst_n, iso, range;
  logic [4:0] trim;

  jaldo_ctrl dut (
    .clk(clk), .rst_n(rst_n), .req(req), .range_request(range_request), .trim_request(trim_request),
    .en(en), .ready(ready), .island_rst_n(island_rst_n), .iso(iso), .range(range), .trim(trim)
  );

  always #(PERIOD / 2) if (running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  int unknowns = 0;
  int checks = 0;

  task automatic count_unknowns(input string when);
    logic [9:0] outputs;
    string names[10] = '{"iso", "island_rst_n", "ready", "en", "range", "trim[0]", "trim[1]", "trim[2]", "trim[3]",
                         "trim[4]"};

    outputs = {trim, range, en, ready, island_rst_n, iso};
    checks++;
    for (int index = 0; index < 10; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        unknowns++;
        $display("%0.1f ns: %s is %b %s", $realtime, names[index], outputs[index], when);
      end
  endtask

  // a quarter period past the next rising edge, clear of it
  task automatic after_clock;
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic reset_pulse(input string when);
    rst_n = 1'b0;
    #1 count_unknowns({"in reset, ", when});
    #(PERIOD + 13) rst_n = 1'b1;
    after_clock();
    count_unknowns({"after the first clock, ", when});
  endtask

  initial begin

    // inputs unknown, no clock
    #10 rst_n = 1'b0;
    #10 count_unknowns("in reset, clock and request unknown");

    // clock starts while the request stays unknown
    running = 1'b1;
    after_clock();
    count_unknowns("in reset, first clock, request unknown");
    #(PERIOD / 3) rst_n = 1'b1;
    after_clock();
    count_unknowns("after the first clock out of reset, request unknown");

    // inputs known
    req = 1'b0;
    repeat (4) after_clock();
    #31 reset_pulse("request low");

    // mid-sequence: in the wake, in regulation, on the way down and in the off time
    req = 1'b1;
    @(posedge en);
    #(3 * PERIOD + 37) reset_pulse("in the wake");
    wait (ready === 1'b1);
    #(2 * PERIOD + 59) reset_pulse("in regulation");
    wait (ready === 1'b1);
    #(PERIOD / 2) req = 1'b0;
    @(negedge ready);
    #(PERIOD / 2 + 7) reset_pulse("between isolation and EN falling");
    req = 1'b1;
    wait (ready === 1'b1);
    req = 1'b0;
    @(negedge en);
    #(PERIOD / 2 + 3) reset_pulse("in the off time");

    // request unknown in regulation
    req = 1'b1;
    wait (ready === 1'b1);
    #(PERIOD + 19) req = 1'bx;
    reset_pulse("request unknown in regulation");

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  initial begin
    #200_000;
    $display("time-out of the bench");
    $fatal(1, "reset bench did not finish");
  end

endmodule
