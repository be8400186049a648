// QVCO sequencer reset test
`timescale 1ns / 1ps

module qvco_seq_reset_tb;

  localparam real Period = 25.0;

  logic CLK = 1'bx;
  logic RST_N = 1'bx;
  logic ENABLE = 1'bx;
  logic TRIP = 1'bx;
  logic BIAS_EN, FAST, CORE_EN, READY, FAULT;
  logic clock_on = 1'b0;
  int   unknown_outputs = 0;
  int   checks = 0;

  qvco_seq dut (
    .CLK, .RST_N, .ENABLE, .TRIP,
    .BIAS_EN, .FAST, .CORE_EN, .READY, .FAULT
  );

  always begin
    #(Period / 2.0);
    if (clock_on) begin
      CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;
    end
  end

  // Count every output that is x or z, and name it.
  task automatic check(input string when);
    logic [4:0] v;
    string      names;
    v = {BIAS_EN, FAST, CORE_EN, READY, FAULT};
    names = "";
    if ($isunknown(BIAS_EN)) names = {names, " BIAS_EN"};
    if ($isunknown(FAST))    names = {names, " FAST"};
    if ($isunknown(CORE_EN)) names = {names, " CORE_EN"};
    if ($isunknown(READY))   names = {names, " READY"};
    if ($isunknown(FAULT))   names = {names, " FAULT"};
    checks = checks + 1;
    for (int i = 0; i < 5; i++) begin
      if ($isunknown(v[i])) unknown_outputs = unknown_outputs + 1;
    end
    if (names == "") begin
      $display("  %s: outputs %b", when, v);
    end else begin
      $display("  %s: outputs %b, unknown:%s", when, v, names);
    end
  endtask

  initial begin
    $display("reset test: registers, clock and inputs start unknown");
    #40;

    // assert reset before any clock edge
    RST_N = 1'b0;
    ENABLE = 1'b0;
    #1 check("reset applied, no clock yet, TRIP unknown");

    // clock runs in reset, TRIP still unknown
    CLK = 1'b0;
    clock_on = 1'b1;
    repeat (3) begin
      @(posedge CLK);
      #1 check("in reset, clock running");
    end

    ENABLE = 1'b1;
    #1 check("in reset, ENABLE high");
    @(posedge CLK);
    #1 check("in reset, ENABLE high, after an edge");

    // release with ENABLE low and TRIP still unknown
    ENABLE = 1'b0;
    #2 RST_N = 1'b1;
    #1 check("reset released, ENABLE low");
    repeat (4) begin
      @(posedge CLK);
      #1 check("after release, ENABLE low");
    end

    $display("%0d checks of five outputs", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
