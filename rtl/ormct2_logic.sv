module ormct2_logic (
  input  logic clk,
  input  logic d,
  input  logic test_mode,
  output logic bitstream,
  output logic test_data,
  output logic test_frame
);

  localparam int unsigned WindowWidth = 12;
  localparam int unsigned CountWidth = 13;
  localparam int unsigned BitsLeftWidth = 4;

  // bitstream retiming
  // The flop has no reset, so that bitstream follows d in normal operation whatever
  // the state of test_mode.
  logic bitstream_q;

  always_ff @(negedge clk) begin
    bitstream_q <= d;
  end

  assign bitstream = bitstream_q;

  // test reset
  logic test_rst_n;

  ormct2_reset_sync u_reset_sync (
    .clk        (clk),
    .rst_async_n(test_mode),
    .rst_n      (test_rst_n)
  );

  // window and ones counters
  logic [WindowWidth-1:0] window_q, window_d;
  logic [CountWidth-1:0] ones_q, ones_d;
  logic [CountWidth-1:0] window_ones;
  logic window_end;

  assign window_end = (window_q == {WindowWidth{1'b1}});
  assign window_ones = ones_q + CountWidth'(bitstream_q);

  always_comb begin
    window_d = window_q + WindowWidth'(1);
    ones_d = window_ones;
    if (window_end) begin
      ones_d = '0;
    end
  end

  // frame shift register
  logic [CountWidth-1:0] shift_q, shift_d;
  logic [BitsLeftWidth-1:0] bits_left_q, bits_left_d;
  logic frame_q, frame_d;

  always_comb begin
    shift_d = shift_q << 1;
    bits_left_d = bits_left_q;
    frame_d = frame_q;
    if (window_end) begin
      shift_d = window_ones;
      bits_left_d = BitsLeftWidth'(CountWidth - 1);
      frame_d = 1'b1;
    end else if (bits_left_q != '0) begin
      bits_left_d = bits_left_q - BitsLeftWidth'(1);
    end else begin
      frame_d = 1'b0;
    end
  end

  // test registers
  always_ff @(posedge clk or negedge test_rst_n) begin
    if (!test_rst_n) begin
      window_q <= '0;
      ones_q <= '0;
      shift_q <= '0;
      bits_left_q <= '0;
      frame_q <= 1'b0;
    end else begin
      window_q <= window_d;
      ones_q <= ones_d;
      shift_q <= shift_d;
      bits_left_q <= bits_left_d;
      frame_q <= frame_d;
    end
  end

  assign test_data = shift_q[CountWidth-1];
  assign test_frame = frame_q;

endmodule
