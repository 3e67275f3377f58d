// power sequencer of the island, on the always-on 4 mhz clock
module jaldo_ctrl #(
  // 2.5 us at 4 mhz: the 2 us wake limit of every corner with two clocks to spare
  parameter int WAKE_CYCLES = 10,
  // en stays low for this count plus one clock, 0.75 us, longer than the en filter's 466 ns at ss, so every low
  // en is a full sleep entry
  parameter int OFF_CYCLES = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic req,
  input  logic range_request,
  input  logic [4:0] trim_request,
  output logic en,
  output logic ready,
  output logic island_rst_n,
  output logic iso,
  output logic range,
  output logic [4:0] trim
);

  typedef enum logic [2:0] {SLEEP, WAKE, ON, DROP, OFF} state_t;

  localparam int COUNT_BITS = $clog2(WAKE_CYCLES > OFF_CYCLES ? WAKE_CYCLES : OFF_CYCLES) + 1;

  state_t state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic reset_meta, reset_n;
  logic req_meta, req_sync;

  // reset asserted at once, released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // request synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      req_meta <= 1'b0;
      req_sync <= 1'b0;
    end else begin
      req_meta <= req;
      req_sync <= req_meta;
    end
  end

  // sequence
  always_comb begin
    state_next = state;
    count_next = count;
    case (state)
      SLEEP:
        if (req_sync) begin
          state_next = WAKE;
          count_next = COUNT_BITS'(WAKE_CYCLES - 1);
        end
      WAKE:
        if (!req_sync) begin
          state_next = OFF;
          count_next = COUNT_BITS'(OFF_CYCLES - 1);
        end else if (count == '0) begin
          state_next = ON;
        end else begin
          count_next = count - 1'b1;
        end
      ON:
        if (!req_sync) state_next = DROP;
      DROP: begin
        state_next = OFF;
        count_next = COUNT_BITS'(OFF_CYCLES - 1);
      end
      OFF:
        if (count == '0) state_next = SLEEP;
        else count_next = count - 1'b1;
      default:
        state_next = SLEEP;
    endcase
  end

  // range and trim change only while en is low and stays low for the next clock, so the divider never sees a new
  // tap in regulation and every wake starts on the code that it will regulate at
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      range <= 1'b0;
      trim <= '0;
    end else if (!en && state_next != WAKE) begin
      range <= range_request;
      trim <= trim_request;
    end
  end

  // outputs registered with the state, so none of them glitches
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SLEEP;
      count <= '0;
      en <= 1'b0;
      ready <= 1'b0;
      island_rst_n <= 1'b0;
      iso <= 1'b1;
    end else begin
      state <= state_next;
      count <= count_next;
      en <= (state_next == WAKE) || (state_next == ON) || (state_next == DROP);
      ready <= (state_next == ON);
      island_rst_n <= (state_next == ON);
      iso <= (state_next != ON);
    end
  end

endmodule
