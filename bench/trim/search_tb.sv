// Trim search driven with bitstream blocks from the model.
`timescale 1ns / 1ps

module search_tb;
  localparam int BLOCK = 1024;
  localparam real HALF_PERIOD = 122.0703125;  // 4.096 MHz

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic test;
  logic dith;
  logic done;
  logic [7:0] trim;

  // BLOCK EXCHANGE
  // The bench writes bs_block once a block and reads back what the search drove. bs shows
  // bit n between rising edges n and n+1, so the search samples it on edge n+1.
  logic [BLOCK-1:0] bs_block = '0;
  logic [BLOCK-1:0] dith_block = '0;
  logic [BLOCK-1:0] test_block = '0;
  logic [31:0] phase = '0;
  logic block_end = 1'b0;
  logic [31:0] clocks = '0;
  logic [31:0] last = BLOCK - 1;  // length of the current block less one, set by the bench
  logic [31:0] trim_changes = '0;  // trim moved inside a block
  logic [7:0] trim_at_start = 8'd0;

  wire bs = bs_block[phase[9:0]];

  always #(HALF_PERIOD) clk = ~clk;

  trim_search dut (.*);

  // RECORD
  // dith_block[k] and test_block[k] hold what the search drove while bs_block[k] was shown.
  always @(posedge clk) begin
    dith_block[phase[9:0]] <= dith;
    test_block[phase[9:0]] <= test;
    clocks <= clocks + 1;
    if (phase == 0)
      trim_at_start <= trim;
    else if (trim !== trim_at_start)
      trim_changes <= trim_changes + 1;
    if (phase >= last) begin
      phase <= '0;
      block_end <= ~block_end;
    end else begin
      phase <= phase + 1;
    end
  end
endmodule
