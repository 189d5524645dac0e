// Self-checking testbench of the sinc3 decimator on bitstream files.
`timescale 1ps / 1fs

module doorza_sinc3_tb;

  localparam real CLOCK_HZ   = 2.048e6;
  localparam real HALF_CLOCK = 1.0e12 / CLOCK_HZ / 2.0;  // ps
  localparam real FULL_SCALE = 0.8;                      // V differential
  localparam real PI         = 3.141592653589793;
  localparam int  RATIO      = 64;
  localparam int  TAPS       = 3 * (RATIO - 1) + 1;
  localparam longint MIDSCALE = 131072;
  localparam int  STREAMS    = 8;                        // plusarg slots 1 to 8
  localparam int  SHOWN      = 5;                        // mismatches printed a check

  // The newest bit in a word is the one sampled 132 clocks before the clock
  // that raises its valid: two integrator stages and the sampling register,
  // two words of comb pipeline and the output register.
  localparam int  LATENCY    = 132;

  // Tones are fitted on the words after the first 16 (1024 clocks), which
  // covers the modulator's start-up and the five words of filter fill.
  localparam int  SETTLE_WORDS = 16;
  localparam int  MIN_WORDS    = SETTLE_WORDS + 64;

  // A tone's fitted amplitude must be the input amplitude times the droop
  // within 1 %. The modulator's own signal transfer takes a few tenths of a
  // percent in band, and the rest is margin for the fit. The fit's standard
  // error (the residual times sqrt(2/N)) must itself stay under a quarter of
  // the tolerance, or the fit is counted as a failure.
  localparam real TOLERANCE    = 0.01;

  logic clk    = 1'b0;
  logic rst_n  = 1'b0;
  logic bit_in = 1'b0;
  logic signed [18:0] word;
  logic valid;

  int     failures = 0;
  longint kernel [TAPS];
  bit     stream [$];
  int     strobes [$];
  longint words [$];

  doorza_sinc3 dut (
      .clk   (clk),
      .rst_n (rst_n),
      .bit_in(bit_in),
      .word  (word),
      .valid (valid)
  );

  always #(HALF_CLOCK) clk = ~clk;

  // REFERENCE KERNEL
  // Three boxcars of 64 convolved, in wide integers: 1, 3, 6, ... summing to 2^18.
  task automatic build_kernel;
    longint partial [TAPS];
    for (int i = 0; i < TAPS; i++) kernel[i] = (i < RATIO) ? 1 : 0;
    for (int stage = 1; stage < 3; stage++) begin
      for (int i = 0; i < TAPS; i++) begin
        partial[i] = 0;
        for (int j = 0; j < RATIO && j <= i; j++) partial[i] += kernel[i-j];
      end
      for (int i = 0; i < TAPS; i++) kernel[i] = partial[i];
    end
  endtask

  function automatic longint reference(input int strobe);
    longint sum = 0;
    int newest = strobe - LATENCY;
    for (int i = 0; i < TAPS; i++)
      if (newest - i >= 0) sum += kernel[i] * longint'(stream[newest - i]);
    return sum - MIDSCALE;
  endfunction

  function automatic real droop(input real hertz);
    real ratio;
    ratio = $sin(PI * hertz * RATIO / CLOCK_HZ) / (RATIO * $sin(PI * hertz / CLOCK_HZ));
    return (ratio < 0.0 ? -ratio : ratio) ** 3;
  endfunction

  function automatic void fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endfunction

  // BITSTREAM FILE
  // Returns 0 on a missing, empty or garbled file, which is counted as a failure.
  function automatic bit read_stream(input string path);
    int    channel, character, line_number;
    string line;
    stream.delete();
    channel = $fopen(path, "r");
    if (channel == 0) begin
      fail($sformatf("%s: cannot open", path));
      return 0;
    end

    // Read a character at a time, because Icarus 12 takes no string in $fgets.
    line_number = 0;
    line = "";
    character = $fgetc(channel);
    while (character != -1 || line.len() > 0) begin
      if (character == "\n" || character == -1) begin
        line_number++;
        if (line == "0" || line == "1") begin
          stream.push_back(line == "1");
        end else begin
          fail($sformatf("%s: line %0d is '%s', not 0 or 1", path, line_number, line));
          $fclose(channel);
          return 0;
        end
        line = "";
      end else begin
        line = $sformatf("%s%c", line, character);
      end
      if (character != -1) character = $fgetc(channel);
    end
    $fclose(channel);

    if (stream.size() < (MIN_WORDS + 2) * RATIO + LATENCY) begin
      fail($sformatf("%s: %0d bits, needs %0d", path, stream.size(), (MIN_WORDS + 2) * RATIO + LATENCY));
      return 0;
    end
    return 1;
  endfunction

  // ONE STREAM THROUGH THE DECIMATOR
  // Inputs change on the falling edge; the outputs of rising edge n are read
  // on the falling edge after it.
  task automatic drive_stream(input string path);
    strobes.delete();
    words.delete();
    @(negedge clk);
    rst_n  = 1'b0;
    bit_in = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < stream.size(); n++) begin
      bit_in = stream[n];
      @(negedge clk);
      if (valid === 1'b1) begin
        strobes.push_back(n);
        words.push_back(longint'(word));
        if ($isunknown(word)) fail($sformatf("%s: word unknown at clock %0d", path, n));
      end else if (valid !== 1'b0) begin
        fail($sformatf("%s: valid unknown at clock %0d", path, n));
      end
    end
  endtask

  // CHECKS
  function automatic void check_strobes(input string path);
    int wrong = 0;
    if (strobes.size() < MIN_WORDS) begin
      fail($sformatf("%s: %0d words, expected %0d", path, strobes.size(), stream.size() / RATIO));
      return;
    end
    if (strobes[0] >= RATIO) begin
      fail($sformatf("%s: first valid at clock %0d after reset", path, strobes[0]));
    end
    for (int k = 1; k < strobes.size(); k++) begin
      if (strobes[k] - strobes[k-1] != RATIO) begin
        if (wrong < SHOWN)
          $display("  %s: valid at clocks %0d and %0d", path, strobes[k-1], strobes[k]);
        wrong++;
      end
    end
    if (wrong > 0) fail($sformatf("%s: %0d valid strobes not %0d clocks apart", path, wrong, RATIO));
  endfunction

  function automatic void check_reference(input string path);
    int     wrong = 0;
    longint expected;
    for (int k = 0; k < words.size(); k++) begin
      expected = reference(strobes[k]);
      if (words[k] != expected) begin
        if (wrong < SHOWN)
          $display("  %s: word %0d (clock %0d) is %0d, reference %0d", path, k, strobes[k], words[k], expected);
        wrong++;
      end
    end
    if (wrong > 0)
      fail($sformatf("%s: %0d of %0d words differ from the reference filter", path, wrong, words.size()));
  endfunction

  // Words whose whole kernel lies after the reset release must read value.
  function automatic void check_constant(input string path, input longint value);
    int wrong = 0;
    int full = 0;
    for (int k = 0; k < words.size(); k++) begin
      if (strobes[k] - LATENCY - (TAPS - 1) >= 0) begin
        full++;
        if (words[k] != value) begin
          if (wrong < SHOWN) $display("  %s: word %0d is %0d, expected %0d", path, k, words[k], value);
          wrong++;
        end
      end
    end
    if (full == 0 || wrong > 0)
      fail($sformatf("%s: %0d of %0d full words are not %0d", path, wrong, full, value));
  endfunction

  // Least squares of a sin + b cos + c at the known frequency.
  function automatic void check_tone(input string path, input real volts, input real hertz);
    real s, c, y, n, phase, model, residual, amplitude, expected, error, spread;
    real ss, sc, s1, cc, c1, ys, yc, y1, determinant, a, b, offset;
    ss = 0; sc = 0; s1 = 0; cc = 0; c1 = 0; ys = 0; yc = 0; y1 = 0; n = 0;
    for (int k = SETTLE_WORDS; k < words.size(); k++) begin
      phase = 2.0 * PI * hertz * strobes[k] / CLOCK_HZ;
      s = $sin(phase);
      c = $cos(phase);
      y = words[k];
      ss += s * s; sc += s * c; s1 += s; cc += c * c; c1 += c; n += 1.0;
      ys += y * s; yc += y * c; y1 += y;
    end
    determinant = ss * (cc * n - c1 * c1) - sc * (sc * n - c1 * s1) + s1 * (sc * c1 - cc * s1);
    if (n < 4 || determinant == 0.0) begin
      fail($sformatf("%s: no fit on %0.0f words", path, n));
      return;
    end
    a      = (ys * (cc * n - c1 * c1) - sc * (yc * n - c1 * y1) + s1 * (yc * c1 - cc * y1)) / determinant;
    b      = (ss * (yc * n - c1 * y1) - ys * (sc * n - c1 * s1) + s1 * (sc * y1 - yc * s1)) / determinant;
    offset = (ss * (cc * y1 - yc * c1) - sc * (sc * y1 - yc * s1) + ys * (sc * c1 - cc * s1)) / determinant;

    residual = 0;
    for (int k = SETTLE_WORDS; k < words.size(); k++) begin
      phase = 2.0 * PI * hertz * strobes[k] / CLOCK_HZ;
      model = a * $sin(phase) + b * $cos(phase) + offset;
      residual += (words[k] - model) ** 2;
    end
    residual  = $sqrt(residual / n);
    amplitude = $sqrt(a * a + b * b);
    expected  = volts / FULL_SCALE * MIDSCALE * droop(hertz);
    error     = amplitude / expected - 1.0;
    spread    = residual * $sqrt(2.0 / n) / expected;
    $display("  %s: %0.0f Hz amplitude %0.2f, expected %0.2f (droop %0.5f), error %0.3f %%, standard error %0.3f %%",
             path, hertz, amplitude, expected, droop(hertz), 100.0 * error, 100.0 * spread);
    if ((error < 0.0 ? -error : error) > TOLERANCE)
      fail($sformatf("%s: tone amplitude %0.2f is %0.3f %% from %0.2f", path, amplitude, 100.0 * error, expected));
    if (spread > TOLERANCE / 4.0)
      fail($sformatf("%s: fit standard error %0.3f %% is too large to judge the amplitude", path, 100.0 * spread));
  endfunction

  // ONE STREAM, ALL ITS CHECKS
  // +bitsN=FILE +kindN=tone|ones|zeros|overload, and for a tone +voltsN=V
  // (peak, differential) and +hertzN=HZ
  task automatic check_stream(input int index, input string path);
    string kind;
    real   volts, hertz;
    if (!$value$plusargs($sformatf("kind%0d=%%s", index), kind)) kind = "";
    if (read_stream(path)) begin
      drive_stream(path);
      check_strobes(path);
      check_reference(path);

      // string case items misbehave in Icarus, so the kinds are compared in turn
      if (kind == "ones") begin
        check_constant(path, MIDSCALE);
      end else if (kind == "zeros") begin
        check_constant(path, -MIDSCALE);
      end else if (kind == "tone") begin
        if ($value$plusargs($sformatf("volts%0d=%%f", index), volts) &&
            $value$plusargs($sformatf("hertz%0d=%%f", index), hertz))
          check_tone(path, volts, hertz);
        else
          fail($sformatf("%s: a tone needs +volts%0d and +hertz%0d", path, index, index));
      end else if (kind != "overload") begin
        fail($sformatf("%s: kind '%s' is none of tone, ones, zeros, overload", path, kind));
      end
      $display("  %s: %0d bits, %0d words, %s", path, stream.size(), words.size(), kind);
    end
  endtask

  // STREAMS FROM PLUSARGS
  initial begin
    string path;
    int    run;
    run = 0;
    build_kernel();
    for (int index = 1; index <= STREAMS; index++) begin
      if ($value$plusargs($sformatf("bits%0d=%%s", index), path)) begin
        run++;
        check_stream(index, path);
      end
    end
    if (run == 0) fail("no bitstream given (+bits1=FILE ...)");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
