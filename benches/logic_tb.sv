`timescale 1ns / 1ps

module logic_tb;

  localparam realtime ClockPeriod = 25.0;
  localparam int WindowLength = 4096;
  localparam int CountWidth = 13;
  // the counters start at the third rising edge after test_mode rises
  localparam int FirstCountedEdge = 3;
  localparam int MaxWindows = 8;
  localparam int CycleLimit = 200000;

  localparam logic [1:0] PatternZeros = 2'd0;
  localparam logic [1:0] PatternOnes = 2'd1;
  localparam logic [1:0] PatternAlternate = 2'd2;
  localparam logic [1:0] PatternRandom = 2'd3;

  logic clk = 1'b0;
  logic [1:0] pattern = PatternOnes;
  logic d;
  logic test_mode = 1'b0;
  logic bitstream;
  logic test_data;
  logic test_frame;

  int failures = 0;
  int unknown_outputs = 0;
  int frames_checked = 0;
  int frames_planned = 0;

  always #(ClockPeriod / 2) clk = ~clk;

  // decision source
  logic_source u_source (
    .clk    (clk),
    .pattern(pattern),
    .d      (d)
  );

  ormct2_logic dut (
    .clk       (clk),
    .d         (d),
    .test_mode (test_mode),
    .bitstream (bitstream),
    .test_data (test_data),
    .test_frame(test_frame)
  );

  // reference tally
  // Edges are counted from the rise of test_mode. The value of d just before a rising
  // edge is the one that the falling edge before it retimed into bitstream.
  logic checking = 1'b0;
  logic d_at_fall;
  int run_edges = 0;
  int expected_count [MaxWindows];

  always @(posedge clk) begin
    if (checking && bitstream !== d_at_fall) begin
      failures++;
      $display("%t: bitstream %b, expected %b", $realtime, bitstream, d_at_fall);
    end

    if (test_mode) begin
      run_edges++;
      if (run_edges >= FirstCountedEdge) begin
        int window;
        window = (run_edges - FirstCountedEdge) / WindowLength;
        if (window < MaxWindows) begin
          expected_count[window] += int'(d);
        end
      end
    end
  end

  // output checks
  always @(negedge clk) begin
    logic expected_frame;
    logic expected_data;

    d_at_fall = d;

    if (checking) begin
      if ((^{bitstream, test_data, test_frame}) === 1'bx) begin
        unknown_outputs++;
        $display("%t: unknown output, bitstream %b test_data %b test_frame %b", $realtime,
                 bitstream, test_data, test_frame);
      end

      expected_frame = 1'b0;
      expected_data = 1'b0;
      if (test_mode && run_edges >= FirstCountedEdge - 1 + WindowLength) begin
        int offset;
        int window;
        offset = (run_edges - FirstCountedEdge + 1) % WindowLength;
        window = (run_edges - FirstCountedEdge + 1) / WindowLength - 1;
        if (offset < CountWidth && window < MaxWindows) begin
          expected_frame = 1'b1;
          expected_data = expected_count[window][CountWidth-1-offset];
          if (offset == CountWidth - 1) begin
            frames_checked++;
          end
        end
      end

      if (test_frame !== expected_frame || test_data !== expected_data) begin
        failures++;
        $display("%t: edge %0d test_frame %b test_data %b, expected %b %b", $realtime,
                 run_edges, test_frame, test_data, expected_frame, expected_data);
      end
    end
  end

  // stimulus
  task automatic start_test();
    @(negedge clk);
    #1;
    run_edges = 0;
    for (int i = 0; i < MaxWindows; i++) begin
      expected_count[i] = 0;
    end
    test_mode = 1'b1;
  endtask

  task automatic stop_test();
    @(negedge clk);
    #1;
    test_mode = 1'b0;
  endtask

  task automatic wait_edges(int edges);
    repeat (edges) @(posedge clk);
  endtask

  task automatic run_frames(int frames);
    frames_planned += frames;
    start_test();
    wait_edges(FirstCountedEdge - 1 + frames * WindowLength + CountWidth + 2);
    stop_test();
  endtask

  task automatic check_known_counts(int frames, int count);
    for (int i = 0; i < frames; i++) begin
      if (expected_count[i] != count) begin
        failures++;
        $display("pattern %0d window %0d: reference tally %0d, expected %0d", pattern, i,
                 expected_count[i], count);
      end
    end
  endtask

  initial begin
    // reset
    @(negedge clk);
    #1;
    if ((^{bitstream, test_data, test_frame}) === 1'bx) begin
      unknown_outputs++;
    end
    if (bitstream !== 1'b1 || test_data !== 1'b0 || test_frame !== 1'b0) begin
      failures++;
      $display("after reset: bitstream %b test_data %b test_frame %b", bitstream, test_data,
               test_frame);
    end
    checking = 1'b1;

    // normal operation
    pattern = PatternRandom;
    wait_edges(300);

    // known streams
    pattern = PatternZeros;
    run_frames(3);
    check_known_counts(3, 0);

    pattern = PatternOnes;
    run_frames(3);
    check_known_counts(3, WindowLength);

    pattern = PatternAlternate;
    run_frames(3);
    check_known_counts(3, WindowLength / 2);

    pattern = PatternRandom;
    run_frames(3);

    // test_mode dropped in a window and in a frame
    start_test();
    wait_edges(1500);
    stop_test();
    wait_edges(5);
    run_frames(2);

    start_test();
    wait_edges(FirstCountedEdge - 1 + WindowLength + 5);
    stop_test();
    wait_edges(3);
    run_frames(1);

    wait_edges(50);

    if (frames_checked != frames_planned) begin
      failures++;
      $display("%0d frames checked of %0d", frames_checked, frames_planned);
    end

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_tb finished");
    $finish;
  end

  initial begin
    #(CycleLimit * ClockPeriod);
    $fatal(1, "logic_tb stopped at its limit of %0d clock cycles", CycleLimit);
  end

endmodule
