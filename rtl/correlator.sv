`timescale 1ns / 1ps

module correlator (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       data,
    input  logic [7:0] pattern,
    input  logic       clear,
    output logic       wake
);

  localparam int Bits = 8;
  localparam int Samples = 8;
  localparam int Depth = Bits * Samples;

  logic [1:0] synchroniser;
  logic [Depth-1:0] history;
  logic [Bits-1:0] received;

  // data synchroniser
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) synchroniser <= '0;
    else synchroniser <= {synchroniser[0], data};

  // clear also empties the history, so that a word must arrive whole after it
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) history <= '0;
    else history <= {history[Depth-2:0], synchroniser[1]} & {Depth{!clear}};

  // bit decisions, oldest bit in received[7]
  // each bit is the majority of samples 3, 4 and 5 of its eight, counted from the oldest
  for (genvar i = 0; i < Bits; i++) begin : decide
    localparam int Oldest = Samples * (i + 1) - 1;
    wire early = history[Oldest-3];
    wire middle = history[Oldest-4];
    wire late = history[Oldest-5];
    assign received[i] = (early & middle) | (middle & late) | (early & late);
  end

  // written as logic rather than as conditions, so that an unknown reaches wake in simulation
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) wake <= 1'b0;
    else wake <= !clear & (wake | (received == pattern));

endmodule
