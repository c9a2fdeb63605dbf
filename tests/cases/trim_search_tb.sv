// Trim search driven with known bitstreams for tests/test_trim_search.py.
`timescale 1ns / 1ps

module trim_search_tb;
  localparam real HALF_PERIOD = 122.0703125;  // 4.096 MHz
  localparam int SETTLE = 1024;
  localparam int COUNT = 65536;
  localparam int WINDOW = SETTLE + COUNT;
  localparam int SEARCH = 8 * WINDOW;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic bs = 1'b0;
  logic test;
  logic dith;
  logic done;
  logic [7:0] trim;

  // SETTINGS
  int target = -1;  // bs is 1 while trim is above it
  int ones = -1;  // ones in each count window, the rest 0; settling clocks are 1
  bit last = 0;  // ones at the end of the count window, else at its start
  bit hold = 0;  // start stays high after the first search begins
  int abort = -1;  // reset asserted this many clocks into the first search
  bit again = 0;  // a second search after done
  int clocks = 0;  // total run
  int seed = 5;
  int dith_file;

  int edge_index = 0;
  int release_edge = 0;
  int first_edge = -1;  // edge that sees the latest start rise
  int starts = 0;
  logic [9:0] state;
  logic [9:0] shown;

  always #(HALF_PERIOD) clk = ~clk;

  trim_search dut (.*);

  assign state = {test, done, trim};

  function automatic logic bit_for(int edge_number);
    int position;
    int counted;
    if (first_edge < 0 || edge_number <= first_edge || edge_number > first_edge + SEARCH)
      return logic'($random(seed));
    position = (edge_number - first_edge - 1) % WINDOW;
    if (position < SETTLE)
      return 1'b1;
    counted = position - SETTLE;
    if (target >= 0)
      return trim > target;
    if (last)
      return counted >= COUNT - ones;
    return counted < ones;
  endfunction

  task automatic record();
    $fwrite(dith_file, "%b", dith);
    if (state !== shown) begin
      $display("state %0d test %b done %b trim %0d", edge_index, test, done, trim);
      shown = state;
    end
  endtask

  task automatic raise_start();
    start = 1'b1;
    first_edge = edge_index + 1;
    starts++;
    $display("start %0d", first_edge);
  endtask

  initial begin
    string dith_path;
    void'($value$plusargs("target=%d", target));
    void'($value$plusargs("ones=%d", ones));
    last = $test$plusargs("last");
    hold = $test$plusargs("hold");
    void'($value$plusargs("abort=%d", abort));
    again = $test$plusargs("again");
    if (!$value$plusargs("clocks=%d", clocks) || !$value$plusargs("dith=%s", dith_path))
      $fatal(1, "+clocks and +dith are required");
    if ((target < 0) == (ones < 0))
      $fatal(1, "give exactly one of +target and +ones");
    dith_file = $fopen(dith_path, "w");

    // RESET
    #(3 * HALF_PERIOD);
    rst_n = 1'b1;
    $display("release %0d", edge_index);
    shown = 'x;
    record();

    // CLOCKS
    // Inputs for the next edge change 1 ns after this one, as the modulator's bs does.
    while (edge_index < clocks) begin
      if (starts == 0 && edge_index == release_edge + 4)
        raise_start();
      else if (start && !hold)
        start = 1'b0;
      else if (again && starts == 1 && done === 1'b1 && edge_index > first_edge + SEARCH + 8)
        raise_start();
      bs = bit_for(edge_index + 1);

      @(posedge clk);
      edge_index++;
      #1.0;

      if (abort >= 0 && starts == 1 && edge_index == first_edge + abort) begin
        rst_n = 1'b0;
        start = 1'b0;
        #1.0;
        $display("reset %0d test %b done %b trim %0d dith %b", edge_index, test, done, trim, dith);
        @(negedge clk);
        rst_n = 1'b1;
        release_edge = edge_index;
        $display("release %0d", edge_index);
        abort = -1;
        starts = 0;
        first_edge = -1;
        shown = 'x;
      end
      record();
    end
    $fclose(dith_file);
    $display("end %0d", edge_index);
    $finish;
  end
endmodule
