// QVCO sequencer testbench
`timescale 1ns / 1ps

module qvco_seq_tb;

  localparam real Period = 25.0;
  localparam int  TimeoutEdges = 6;

  // outputs as one vector, in this order
  localparam int Bias = 4, Fast = 3, Core = 2, Ready = 1, Fault = 0;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  logic ENABLE = 1'b0;
  logic TRIP;
  logic BIAS_EN, FAST, CORE_EN, READY, FAULT;
  logic model_trip;
  logic trip_high = 1'b0;
  logic trip_low = 1'b0;

  int      failures = 0;
  int      case_failures = 0;
  int      case_number = 0;
  string   case_name = "reset";
  int      edges = 0;
  int      origin = 0;
  realtime last_edge = -1.0;
  realtime last_enable_change = -1.0;
  realtime last_reset_change = -1.0;
  logic [4:0] reported = '0;

  qvco_seq dut (
    .CLK, .RST_N, .ENABLE, .TRIP,
    .BIAS_EN, .FAST, .CORE_EN, .READY, .FAULT
  );

  qvco_trip_model model (.BIAS_EN, .CORE_EN, .TRIP(model_trip));

  assign TRIP = trip_high || (model_trip && !trip_low);

  // 40 MHz clock; each edge is time-stamped before it happens
  always begin
    #(Period / 2.0);
    if (!CLK) begin
      last_edge = $realtime;
      edges = edges + 1;
    end
    CLK = ~CLK;
  end

  initial begin
    #200us;
    $fatal(1, "testbench ran past its time limit in case %0d (%s)", case_number, case_name);
  end

  // ---------------------------------------------------------------------------------------------
  // Rules model, one clock edge at a time: power-down, waking (first try or after the reseed),
  // one edge of reseed, fault

  typedef enum {PowerDown, Waking, Reseeding, Faulted} phase_e;

  phase_e phase = PowerDown;
  int     attempt = 0;
  int     since_core_en = 0;
  logic   trip_seen = 1'b0;
  logic   trip_synced = 1'b0;

  function automatic logic rules_ready();
    return phase == Waking && trip_synced && since_core_en >= 2;
  endfunction

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase = PowerDown;
      attempt = 0;
      since_core_en = 0;
      trip_seen = 1'b0;
      trip_synced = 1'b0;
    end else begin
      if (!ENABLE) begin
        phase = PowerDown;
      end else begin
        case (phase)
          PowerDown: begin
            phase = Waking;
            attempt = 1;
            since_core_en = 0;
          end
          Waking: begin
            if (!rules_ready() && since_core_en == TimeoutEdges) begin
              phase = (attempt == 1) ? Reseeding : Faulted;
            end else if (since_core_en < TimeoutEdges) begin
              since_core_en = since_core_en + 1;
            end
          end
          Reseeding: begin
            phase = Waking;
            attempt = 2;
            since_core_en = 0;
          end
          Faulted: begin
            phase = Faulted;
          end
        endcase
      end

      // two flops on TRIP, both cleared while ENABLE is low
      trip_synced = trip_seen && ENABLE;
      trip_seen = TRIP && ENABLE;
    end
  end

  function automatic logic [4:0] rules_outputs();
    logic [4:0] v;
    v[Bias]  = ENABLE;
    v[Fast]  = ENABLE && phase == PowerDown;
    v[Core]  = ENABLE && phase == Waking;
    v[Ready] = ENABLE && rules_ready();
    v[Fault] = ENABLE && phase == Faulted;
    return v;
  endfunction

  function automatic logic [4:0] outputs();
    return {BIAS_EN, FAST, CORE_EN, READY, FAULT};
  endfunction

  function automatic string output_name(input int i);
    case (i)
      Bias:    return "BIAS_EN";
      Fast:    return "FAST";
      Core:    return "CORE_EN";
      Ready:   return "READY";
      default: return "FAULT";
    endcase
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    case_failures = case_failures + 1;
    $display("  FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  // Compare with the rules model every nanosecond, 0.3 ns off the stimulus grid. Each output
  // counts once a case, so one wrong state does not flood the count.
  initial begin
    #0.3;
    forever begin
      logic [4:0] got, want;
      got = outputs();
      want = rules_outputs();
      if (RST_N === 1'b1) begin
        for (int i = 0; i < 5; i++) begin
          if (got[i] !== want[i] && !reported[i]) begin
            reported[i] = 1'b1;
            fail($sformatf("%s is %b, the rules give %b (edge %0d of the case)",
                           output_name(i), got[i], want[i], edges - origin));
          end
        end
      end
      #1.0;
    end
  end

  // An output may change only at a clock edge, with ENABLE or with reset.
  always @(BIAS_EN or FAST or CORE_EN or READY or FAULT) begin
    if ($realtime != last_edge && $realtime != last_enable_change
        && $realtime != last_reset_change && $realtime > 0.0) begin
      fail($sformatf("outputs changed between clock edges to %b", outputs()));
    end
  end

  // ---------------------------------------------------------------------------------------------
  // stimulus helpers

  task automatic set_enable(input logic value);
    last_enable_change = $realtime;
    ENABLE = value;
  endtask

  task automatic begin_case(input string name, input real wake_ns, input int misses);
    case_number = case_number + 1;
    case_name = name;
    case_failures = 0;
    reported = '0;
    model.configure(wake_ns, misses);
    $display("case %0d: %s", case_number, name);
  endtask

  task automatic end_case();
    @(posedge CLK);
    #2 set_enable(1'b0);
    trip_high = 1'b0;
    trip_low = 1'b0;
    repeat (3) @(posedge CLK);
    #1;
    expect_outputs("after the case", 5'b00000);
    if (case_failures == 0) begin
      $display("  passed");
    end else begin
      $display("  %0d failed checks", case_failures);
    end
  endtask

  // Launch ENABLE a given time after a clock edge; that edge is edge 0 of the case.
  task automatic launch_enable(input real delay_ns);
    @(posedge CLK);
    origin = edges;
    #(delay_ns) set_enable(1'b1);
    #0.5 expect_outputs("with ENABLE", 5'b11000);
  endtask

  // Wait until 1 ns after the given edge of the case (at once if that edge was the last one).
  task automatic wait_edge(input int n);
    if (edges - origin > n) begin
      $fatal(1, "case %0d waits for edge %0d, already past", case_number, n);
    end
    if (edges - origin < n) begin
      while (edges - origin < n) @(posedge CLK);
      #1;
    end
  endtask

  // Vectors read BIAS_EN FAST CORE_EN READY FAULT.
  task automatic expect_outputs(input string when, input logic [4:0] want);
    logic [4:0] got;
    got = outputs();
    if (got !== want) begin
      fail($sformatf("%s: outputs %b, expected %b", when, got, want));
    end
  endtask

  task automatic expect_at(input int n, input logic [4:0] want);
    wait_edge(n);
    expect_outputs($sformatf("edge %0d", n), want);
  endtask

  // Drop ENABLE 2 ns after edge n, hold it low across one edge, raise it again and expect
  // a whole new wake with the model's 20 ns TRIP.
  task automatic drop_and_restart(input int n);
    wait_edge(n);
    #1 set_enable(1'b0);
    model.configure(20.0, 0);
    #0.5 expect_outputs("ENABLE dropped", 5'b00000);
    expect_at(n + 1, 5'b00000);
    #1 set_enable(1'b1);
    #0.5 expect_outputs("ENABLE raised again", 5'b11000);
    expect_at(n + 2, 5'b10100);
    expect_at(n + 3, 5'b10100);
    expect_at(n + 4, 5'b10110);
  endtask

  // ---------------------------------------------------------------------------------------------
  // cases

  initial begin
    $display("sequencer testbench: 40 MHz clock, TRIP model after CORE_EN");

    // reset
    #30 last_reset_change = $realtime;
    RST_N = 1'b1;
    expect_outputs("after reset", 5'b00000);

    // nothing moves while ENABLE stays low
    begin_case("ENABLE low for eight edges", 20.0, 0);
    repeat (8) @(posedge CLK);
    #1 expect_outputs("ENABLE low", 5'b00000);
    end_case();

    // wakes: READY at edge 3 for TRIP before edge 2, later edges for slower cores
    begin_case("fast wake, TRIP 3 ns after CORE_EN", 3.0, 0);
    launch_enable(2.0);
    expect_at(1, 5'b10100);
    expect_at(2, 5'b10100);
    expect_at(3, 5'b10110);
    expect_at(16, 5'b10110);
    end_case();

    begin_case("typical wake, TRIP 20 ns after CORE_EN", 20.0, 0);
    launch_enable(2.0);
    expect_at(1, 5'b10100);
    expect_at(2, 5'b10100);
    expect_at(3, 5'b10110);
    expect_at(16, 5'b10110);
    end_case();

    begin_case("typical wake, ENABLE 15 ns after the edge", 20.0, 0);
    launch_enable(15.0);
    expect_at(1, 5'b10100);
    expect_at(2, 5'b10100);
    expect_at(3, 5'b10110);
    expect_at(16, 5'b10110);
    end_case();

    begin_case("slow wake, TRIP 60 ns after CORE_EN", 60.0, 0);
    launch_enable(2.0);
    expect_at(4, 5'b10100);
    expect_at(5, 5'b10110);
    expect_at(16, 5'b10110);
    end_case();

    begin_case("slow wake, ENABLE 15 ns after the edge, TRIP 60 ns after CORE_EN", 60.0, 0);
    launch_enable(15.0);
    expect_at(4, 5'b10100);
    expect_at(5, 5'b10110);
    end_case();

    // TRIP before edge 6 still gives READY at edge 7, the last edge of the first try
    begin_case("latest wake, TRIP 110 ns after CORE_EN", 110.0, 0);
    launch_enable(2.0);
    expect_at(6, 5'b10100);
    expect_at(7, 5'b10110);
    expect_at(16, 5'b10110);
    end_case();

    // TRIP already high: READY still waits two edges after CORE_EN
    begin_case("TRIP high before CORE_EN", 20.0, 0);
    trip_high = 1'b1;
    launch_enable(2.0);
    expect_at(1, 5'b10100);
    expect_at(2, 5'b10100);
    expect_at(3, 5'b10110);
    end_case();

    // TRIP falling after READY: READY follows the synchronised TRIP two edges later, and
    // the timed-out count reseeds on the next edge
    begin_case("TRIP falls after READY", 20.0, 0);
    launch_enable(2.0);
    expect_at(3, 5'b10110);
    wait_edge(10);
    #4 trip_low = 1'b1;
    expect_at(11, 5'b10110);
    expect_at(12, 5'b10100);
    expect_at(13, 5'b10000);
    trip_low = 1'b0;
    expect_at(14, 5'b10100);
    expect_at(15, 5'b10100);
    expect_at(16, 5'b10110);
    end_case();

    // time-outs: CORE_EN low for one edge after the first, FAULT after the second
    begin_case("TRIP never comes", -1.0, 0);
    launch_enable(2.0);
    expect_at(7, 5'b10100);
    expect_at(8, 5'b10000);
    expect_at(9, 5'b10100);
    expect_at(15, 5'b10100);
    expect_at(16, 5'b10001);
    expect_at(24, 5'b10001);
    end_case();

    begin_case("core starts only after the reseed", 20.0, 1);
    launch_enable(2.0);
    expect_at(7, 5'b10100);
    expect_at(8, 5'b10000);
    expect_at(9, 5'b10100);
    expect_at(10, 5'b10100);
    expect_at(11, 5'b10110);
    expect_at(20, 5'b10110);
    end_case();

    begin_case("TRIP 140 ns after CORE_EN, past the limit", 140.0, 0);
    launch_enable(2.0);
    expect_at(7, 5'b10100);
    expect_at(8, 5'b10000);
    expect_at(9, 5'b10100);
    expect_at(15, 5'b10100);
    expect_at(16, 5'b10001);
    end_case();

    // ENABLE dropped in each state
    begin_case("ENABLE pulse between two edges", 20.0, 0);
    launch_enable(2.0);
    #10 set_enable(1'b0);
    #0.5 expect_outputs("ENABLE dropped", 5'b00000);
    expect_at(1, 5'b00000);
    expect_at(4, 5'b00000);
    end_case();

    begin_case("ENABLE dropped while waking", 20.0, 0);
    launch_enable(2.0);
    expect_at(1, 5'b10100);
    drop_and_restart(1);
    end_case();

    begin_case("ENABLE dropped at READY", 20.0, 0);
    launch_enable(2.0);
    expect_at(5, 5'b10110);
    drop_and_restart(5);
    end_case();

    begin_case("ENABLE dropped in the reseed edge", -1.0, 0);
    launch_enable(2.0);
    expect_at(8, 5'b10000);
    drop_and_restart(8);
    end_case();

    begin_case("ENABLE dropped while waking after the reseed", -1.0, 0);
    launch_enable(2.0);
    expect_at(10, 5'b10100);
    drop_and_restart(10);
    end_case();

    begin_case("ENABLE dropped in FAULT", -1.0, 0);
    launch_enable(2.0);
    expect_at(17, 5'b10001);
    drop_and_restart(17);
    end_case();

    begin_case("ENABLE dropped with TRIP held high", 20.0, 0);
    trip_high = 1'b1;
    launch_enable(2.0);
    expect_at(3, 5'b10110);
    drop_and_restart(4);
    end_case();

    // reset while awake
    begin_case("reset while READY", 20.0, 0);
    launch_enable(2.0);
    expect_at(3, 5'b10110);
    #5 last_reset_change = $realtime;
    RST_N = 1'b0;
    #0.5 expect_outputs("in reset with ENABLE high", 5'b11000);
    expect_at(5, 5'b11000);
    #5 last_reset_change = $realtime;
    RST_N = 1'b1;
    expect_at(6, 5'b10100);
    expect_at(8, 5'b10110);
    end_case();

    $display("%0d cases run", case_number);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
