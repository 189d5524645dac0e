// Testbench that runs the Doorza model on a DC level and a tone and writes its bits.
`timescale 1fs / 1fs

module doorza_modulator_tb;

  // Every model parameter, so that a run can set it with iverilog -P
  parameter real A1 = 614.4e3;
  parameter real RATIO1 = 2.0;
  parameter real GAIN1 = 0.0;
  parameter real BANDWIDTH1 = 0.0;
  parameter real CLIP1 = 0.0;
  parameter real A2 = 512.0e3;
  parameter real RATIO2 = 1.0;
  parameter real GAIN2 = 0.0;
  parameter real BANDWIDTH2 = 0.0;
  parameter real CLIP2 = 0.0;
  parameter real DAC1_ONE = -0.8;
  parameter real DAC1_ZERO = 0.8;
  parameter real DAC2_ONE = 0.8;
  parameter real DAC2_ZERO = -0.8;
  parameter real OPEN_DELAY = 0.0;
  parameter real CLOSE_DELAY = 0.0;
  parameter real RISE = 0.0;
  parameter real FALL = 0.0;
  parameter real OFFSET = 0.0;
  parameter real NOISE_DENSITY = 0.0;
  parameter real JITTER = 0.0;
  parameter int SEED = 1;

  localparam longint PERIOD = 488_281_250;  // 2.048 MHz in fs
  localparam int STEPS = 4;                 // input updates a period
  localparam real SECOND = 1.0e15;

  logic clk = 1'b0;
  logic dout;
  real vin = 0.0;

  doorza_modulator #(
      .A1(A1), .RATIO1(RATIO1), .GAIN1(GAIN1), .BANDWIDTH1(BANDWIDTH1), .CLIP1(CLIP1),
      .A2(A2), .RATIO2(RATIO2), .GAIN2(GAIN2), .BANDWIDTH2(BANDWIDTH2), .CLIP2(CLIP2),
      .DAC1_ONE(DAC1_ONE), .DAC1_ZERO(DAC1_ZERO), .DAC2_ONE(DAC2_ONE), .DAC2_ZERO(DAC2_ZERO),
      .OPEN_DELAY(OPEN_DELAY), .CLOSE_DELAY(CLOSE_DELAY), .RISE(RISE), .FALL(FALL),
      .OFFSET(OFFSET), .NOISE_DENSITY(NOISE_DENSITY), .JITTER(JITTER), .SEED(SEED)
  ) model (
      .clk(clk),
      .vin(vin),
      .dout(dout)
  );

  longint periods;
  real amplitude, frequency, dc, duty;
  integer bits_file, states_file;
  longint written = 0;

  initial begin
    string bits_path, states_path;
    if (!$value$plusargs("periods=%d", periods)) periods = 1024;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 968.75;
    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("bits=%s", bits_path)) bits_path = "bits.txt";
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "doorza_modulator_tb: cannot write %s", bits_path);
    states_file = 0;
    if ($value$plusargs("states=%s", states_path)) begin
      states_file = $fopen(states_path, "w");
      if (states_file == 0) $fatal(1, "doorza_modulator_tb: cannot write %s", states_path);
    end
  end

  // CLOCK
  initial begin
    longint high;
    #0;
    high = longint'(duty * PERIOD);
    forever begin
      clk = 1'b1;
      #(high);
      clk = 1'b0;
      #(PERIOD - high);
    end
  end

  // INPUT
  // The input is updated on a grid locked to the clock, so the model reads
  // it with a fixed lag, which is a delay of the tone and not an error. The
  // grid sits half a step off the clock edges, so that no update races an
  // edge.
  initial begin
    vin = dc;
    #(PERIOD / longint'(STEPS) / 2);
    forever begin
      vin = dc + amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime / SECOND);
      #(PERIOD / longint'(STEPS));
    end
  end

  // BITS AND STATES
  // The bit of a period is decided at its rising edge and read at the
  // falling edge; V1 and V2 are read at the rising edge before the decision.
  always @(posedge clk)
    if (states_file != 0) $fdisplay(states_file, "%.9e %.9e", model.v1(), model.v2());

  always @(negedge clk) begin
    $fdisplay(bits_file, "%0d", dout);
    written++;
    if (written == periods) begin
      $fclose(bits_file);
      if (states_file != 0) $fclose(states_file);
      $finish;
    end
  end

endmodule
