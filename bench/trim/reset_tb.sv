// Reset test of the trim search, counting output bits found unknown once reset is asserted.
`timescale 1ns / 1ps

module reset_tb;
  localparam real HALF_PERIOD = 122.0703125;  // 4.096 MHz
  localparam int SEARCH_CLOCKS = 3000;  // through the settling window into the count

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic bs = 1'bx;
  logic test;
  logic dith;
  logic done;
  logic [7:0] trim;

  logic [10:0] outputs;
  logic [10:0] seen = '0;  // output bits found unknown at least once
  int samples = 0;
  int seed = 1;

  always #(HALF_PERIOD) clk = ~clk;

  trim_search dut (.*);

  assign outputs = {test, dith, trim, done};

  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        seen[i] = 1'b1;
    samples++;
  endtask

  // Sample each clock just before the rising edge and just after it.
  task automatic clocks(int count, bit random_bs);
    repeat (count) begin
      @(negedge clk);
      if (random_bs)
        bs = $random(seed);
      #(HALF_PERIOD - 1.0);
      sample();
      @(posedge clk);
      #1.0;
      sample();
    end
  endtask

  task automatic reset_low();
    @(negedge clk);
    #20.0;
    rst_n = 1'b0;
    #1.0;
    sample();
    clocks(3, 0);
    @(negedge clk);
    start = 1'b0;
    bs = 1'b0;
    #20.0;
    rst_n = 1'b1;
    sample();
  endtask

  initial begin
    // UNKNOWN AND RANDOM INPUTS
    repeat (4) @(posedge clk);
    repeat (4) begin
      @(negedge clk);
      start = $random(seed);
      bs = $random(seed);
      rst_n = $random(seed);
    end
    start = 1'bx;
    bs = 1'bx;

    // RESET, START LOW
    reset_low();
    clocks(100, 1);

    // START PULSED
    @(negedge clk);
    start = 1'b1;
    clocks(1, 1);
    @(negedge clk);
    start = 1'b0;
    clocks(SEARCH_CLOCKS, 1);
    if (test !== 1'b1)
      $fatal(1, "test is %b after the start pulse, so the search was not exercised", test);

    // RESET DURING A SEARCH
    start = 1'bx;
    bs = 1'bx;
    reset_low();
    clocks(100, 1);

    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end
endmodule
