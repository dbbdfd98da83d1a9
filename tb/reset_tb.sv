`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 15625.0;
  localparam logic [7:0] Word = 8'b1011_0010;

  logic clock = 1'b0;
  logic reset_n, data, clear;
  logic [7:0] pattern;
  wire wake;
  int unsigned unknowns = 0, checks = 0, woken = 0;
  int seed = 7;
  bit watching = 1'b0;

  correlator dut (.*);

  always #(Period / 2) clock = ~clock;

  always @(negedge clock)
    if (watching) begin
      checks++;
      if ($isunknown(wake)) unknowns++;
      if (wake === 1'b1) woken++;
    end

  task automatic send(input logic [7:0] word);
    for (int i = 7; i >= 0; i--) begin
      data = word[i];
      repeat (8) @(posedge clock);
    end
  endtask

  initial begin
    // inputs and state unknown, then reset asserted between clock edges with the inputs still unknown
    {reset_n, data, clear, pattern} = 'x;
    repeat (5) @(posedge clock);
    #(Period / 4) reset_n = 1'b0;
    watching = 1'b1;
    repeat (3) @(posedge clock);

    {data, clear, pattern} = {1'b0, 1'b0, Word};
    @(negedge clock) reset_n = 1'b1;
    repeat (20) @(posedge clock);

    // a word, random data, clear, and a second reset while wake is high
    send(Word);
    repeat (16) @(posedge clock);
    for (int i = 0; i < 400; i++) @(negedge clock) data = $random(seed);
    @(negedge clock) clear = 1'b1;
    @(negedge clock) clear = 1'b0;
    send(Word);
    repeat (16) @(posedge clock);
    #(Period / 3) reset_n = 1'b0;
    repeat (3) @(posedge clock);
    @(negedge clock) reset_n = 1'b1;
    repeat (16) @(posedge clock);

    $display("reset_checks = %0d", checks);
    $display("reset_wake_clocks = %0d", woken);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
