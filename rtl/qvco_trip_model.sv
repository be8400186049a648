// QVCO macro model for the sequencer
`timescale 1ns / 1ps

module qvco_trip_model (
  input  logic BIAS_EN,
  input  logic CORE_EN,
  output logic TRIP
);

  real         wake_ns = 20.0;
  int unsigned misses_left = 0;
  int unsigned starts = 0;
  int unsigned started = 0;
  logic        awake;

  // Set the wake time (negative: the core never starts) and how many starts fail first
  task automatic configure(input real wake, input int unsigned misses);
    wake_ns = wake;
    misses_left = misses;
  endtask

  // schedule TRIP for this start
  always @(posedge CORE_EN) begin
    starts = starts + 1;
    if (misses_left > 0) begin
      misses_left = misses_left - 1;
    end else if (wake_ns >= 0.0) begin
      started <= #(wake_ns) starts;
    end
  end

  // A start cut short by CORE_EN or BIAS_EN falling never trips, because its number is stale.
  assign awake = BIAS_EN && CORE_EN && (started == starts);

  // The detector releases TRIP 2 ns after the tails switch off, as the swing decays.
  assign #(0, 2) TRIP = awake;

endmodule
