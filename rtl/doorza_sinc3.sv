// Sinc3 decimator by 64 that turns the Doorza bitstream into signed 19-bit words.
module doorza_sinc3 (
    input  logic               clk,     // bit clock, 2.048 MHz
    input  logic               rst_n,   // synchronous, active low
    input  logic               bit_in,  // modulator output, 1 for positive input
    output logic signed [18:0] word,    // filtered stream less 2^17
    output logic               valid    // high for one clock with each new word
);

  localparam int WIDTH = 19;
  localparam logic [WIDTH-1:0] MIDSCALE = WIDTH'(131072);

  // Every sum wraps modulo 2^19. The filtered stream spans 0 to 2^18, which
  // fits, so the wrapped differences in the combs come out exact.
  logic [WIDTH-1:0] integ1, integ2, integ3;
  logic [WIDTH-1:0] sample_last;
  logic [WIDTH-1:0] comb1, comb1_last;
  logic [WIDTH-1:0] comb2, comb2_last;
  logic [WIDTH-1:0] comb3;
  logic [5:0]       phase;

  // INTEGRATORS AT THE BIT RATE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + WIDTH'(bit_in);
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // COMBS AT THE WORD RATE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      phase       <= '0;
      sample_last <= '0;
      comb1       <= '0;
      comb1_last  <= '0;
      comb2       <= '0;
      comb2_last  <= '0;
      comb3       <= '0;
    end else begin
      phase <= phase + 6'd1;
      if (phase == 6'd63) begin
        sample_last <= integ3;
        comb1       <= integ3 - sample_last;
        comb1_last  <= comb1;
        comb2       <= comb1 - comb1_last;
        comb2_last  <= comb2;
        comb3       <= comb2 - comb2_last;
      end
    end
  end

  // OUTPUT WORD AND STROBE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      word  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= phase == 6'd0;
      if (phase == 6'd0)
        word <= $signed(comb3 - MIDSCALE);
    end
  end

endmodule
