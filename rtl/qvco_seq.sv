// QVCO wake-up sequencer
`timescale 1ns / 1ps

module qvco_seq #(
  // Reseed when TRIP has not come within six edges (150 ns) of CORE_EN.
  parameter int unsigned TimeoutEdges = 6
) (
  input  logic CLK,
  input  logic RST_N,
  input  logic ENABLE,
  input  logic TRIP,
  output logic BIAS_EN,
  output logic FAST,
  output logic CORE_EN,
  output logic READY,
  output logic FAULT
);

  typedef enum logic [2:0] {
    StOff,
    StRun,
    StReseed,
    StRerun,
    StFault
  } state_e;

  localparam int unsigned CountWidth = $clog2(TimeoutEdges + 1);

  state_e                state_q, state_d;
  logic [CountWidth-1:0] edges_q, edges_d;
  logic                  trip_meta_q, trip_sync_q;
  logic                  running, locked, timed_out;

  // TRIP synchroniser
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      trip_meta_q <= 1'b0;
      trip_sync_q <= 1'b0;
    end else begin
      trip_meta_q <= TRIP & ENABLE;
      trip_sync_q <= trip_meta_q & ENABLE;
    end
  end

  // state and edge count since CORE_EN
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state_q <= StOff;
      edges_q <= '0;
    end else begin
      state_q <= state_d;
      edges_q <= edges_d;
    end
  end

  assign running   = (state_q == StRun) || (state_q == StRerun);
  assign locked    = running && trip_sync_q && (edges_q >= CountWidth'(2));
  assign timed_out = running && !locked && (edges_q == CountWidth'(TimeoutEdges));

  // next state
  always_comb begin
    state_d = state_q;
    edges_d = edges_q;

    unique case (state_q)
      StOff: begin
        edges_d = '0;
        if (ENABLE) begin
          state_d = StRun;
        end
      end

      StRun, StRerun: begin
        if (edges_q != CountWidth'(TimeoutEdges)) begin
          edges_d = edges_q + CountWidth'(1);
        end
        if (timed_out) begin
          if (state_q == StRun) begin
            state_d = StReseed;
          end else begin
            state_d = StFault;
          end
          edges_d = '0;
        end
      end

      StReseed: begin
        state_d = StRerun;
      end

      StFault: begin
        state_d = StFault;
      end

      default: begin
        state_d = StOff;
      end
    endcase

    // Leave every state on the first edge that sees ENABLE low.
    if (!ENABLE) begin
      state_d = StOff;
      edges_d = '0;
    end
  end

  // outputs
  // BIAS_EN and FAST follow ENABLE without waiting for an edge, so the bias starts at once.
  assign BIAS_EN = ENABLE;
  assign FAST    = ENABLE && (state_q == StOff);
  assign CORE_EN = ENABLE && running;
  assign READY   = ENABLE && locked;
  assign FAULT   = ENABLE && (state_q == StFault);

endmodule
