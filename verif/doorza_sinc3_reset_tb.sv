// Reset test of the sinc3 decimator: counts outputs left unknown by the reset.
`timescale 1ps / 1fs

module doorza_sinc3_reset_tb;

  localparam real HALF_CLOCK   = 1.0e12 / 2.048e6 / 2.0;  // ps
  localparam int  RESET_CLOCKS = 5;
  localparam int  RUN_CLOCKS   = 10 * 64;

  logic clk = 1'b0;
  logic rst_n;
  logic bit_in;
  logic signed [18:0] word;
  logic valid;

  doorza_sinc3 dut (
      .clk   (clk),
      .rst_n (rst_n),
      .bit_in(bit_in),
      .word  (word),
      .valid (valid)
  );

  always #(HALF_CLOCK) clk = ~clk;

  function automatic int unknown_bits;
    int count = 0;
    for (int i = 0; i < $bits(word); i++) if ($isunknown(word[i])) count++;
    if ($isunknown(valid)) count++;
    return count;
  endfunction

  // RESET WITH UNKNOWN INPUT, THEN A KNOWN STREAM
  // Outputs are read on each falling edge, from the first rising edge that
  // sampled rst_n low onwards.
  initial begin
    int unknown, at_start, checked, seed;
    unknown = 0;
    checked = 0;
    seed    = 7;
    rst_n   = 1'b0;
    bit_in  = 1'bx;
    at_start = unknown_bits();
    for (int n = 0; n < RESET_CLOCKS; n++) begin
      @(negedge clk);
      unknown += unknown_bits();
      checked++;
    end
    rst_n = 1'b1;
    for (int n = 0; n < RUN_CLOCKS; n++) begin
      bit_in = $random(seed);
      @(negedge clk);
      unknown += unknown_bits();
      checked++;
    end
    $display("outputs unknown before the first clock: %0d of %0d", at_start, $bits(word) + 1);
    $display("clocks checked: %0d (%0d in reset)", checked, RESET_CLOCKS);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
