// Real-number model of the Doorza second-order continuous-time modulator.
`timescale 1fs / 1fs

module doorza_modulator #(
    // FIRST INTEGRATOR
    parameter real A1         = 614.4e3,  // 1/(R1 C1), 1/s
    parameter real RATIO1     = 2.0,      // R1/Rd1, a ratio of unit counts
    parameter real GAIN1      = 0.0,      // OTA gain, V/V; 0 is ideal
    parameter real BANDWIDTH1 = 0.0,      // loop unity-gain frequency, Hz; 0 is ideal
    parameter real CLIP1      = 0.0,      // largest |V1|, V differential; 0 is none

    // SECOND INTEGRATOR
    parameter real A2         = 512.0e3, // 1/(R2 C2), 1/s
    parameter real RATIO2     = 1.0,      // R2/Rd2, a ratio of unit counts
    parameter real GAIN2      = 0.0,
    parameter real BANDWIDTH2 = 0.0,
    parameter real CLIP2      = 0.0,

    // DAC PULSE
    // Each level is the differential voltage across a DAC's resistors into
    // its summing nodes while the window is open, for the bit shown.
    parameter real DAC1_ONE    = -0.8,
    parameter real DAC1_ZERO   = 0.8,
    parameter real DAC2_ONE    = 0.8,
    parameter real DAC2_ZERO   = -0.8,
    parameter real OPEN_DELAY  = 0.0,     // clock rise to the start of the rising edge, s
    parameter real CLOSE_DELAY = 0.0,     // clock fall to the start of the falling edge, s
    parameter real RISE        = 0.0,     // full rising edge, s
    parameter real FALL        = 0.0,     // full falling edge, s

    // COMPARATOR, NOISE AND JITTER
    parameter real OFFSET        = 0.0,   // at V2, V
    parameter real NOISE_DENSITY = 0.0,   // input-referred, white, V/sqrt(Hz)
    parameter real JITTER        = 0.0,   // rms on each window edge, s
    parameter int  SEED          = 1
) (
    input  logic clk,
    input  real  vin,                     // V differential
    output logic dout
);

  localparam real SECOND = 1.0e15;        // time units a second

  // STATE
  // y is each integrator's ideal output and v the output after the OTA's
  // closed-loop pole, held as x = {y1, V1, y2, V2}.
  //   y1' = -A1 (vin + RATIO1 vd1) - leak1 y1      v1' = w1 (y1 - v1)
  //   y2' = -A2 (V1  + RATIO2 vd2) - leak2 y2      v2' = w2 (y2 - v2)
  real x[4];
  real lambda[4];                         // poles, 1/s
  real modes[4][4];                       // eigenvectors as columns
  real inverse[4][4];
  real drive[4][3];                       // inverse times the input matrix

  real modal[4];
  real last_time;                         // s
  real last_vin;
  real window;                            // DAC pulse shape p, 0 to 1
  real window_slope;                      // 1/s
  real level1, level2;                    // DAC levels of the bit held
  real noise;                             // input noise sample of this period
  real last_rise;
  real period;
  logic bit_held;
  integer noise_seed, jitter_seed;

  function automatic real limit(input real value, input real bound);
    if (bound <= 0.0) return value;
    if (value > bound) return bound;
    if (value < -bound) return -bound;
    return value;
  endfunction

  // MODAL FORM
  // The system matrix is lower triangular, so its poles are the diagonal and
  // its eigenvectors come by forward substitution. Poles that coincide (two
  // ideal integrators) are pulled apart by an amount that no figure can see.
  initial begin
    real a[4][4];
    real b[4][3];
    real sum;
    real leak1, leak2, w1, w2;

    leak1 = GAIN1 > 0.0 ? A1 * (1.0 + RATIO1) / GAIN1 : 0.0;
    leak2 = GAIN2 > 0.0 ? A2 * (1.0 + RATIO2) / GAIN2 : 0.0;
    w1 = BANDWIDTH1 > 0.0 ? 2.0 * 3.141592653589793 * BANDWIDTH1 : 1.0e13;
    w2 = BANDWIDTH2 > 0.0 ? 2.0 * 3.141592653589793 * BANDWIDTH2 : 1.3e13;
    if (leak2 - leak1 < 1.0 && leak1 - leak2 < 1.0) leak2 = leak1 + 1.0;
    if (w2 - w1 < 1.0e-3 * w1 && w1 - w2 < 1.0e-3 * w1) w2 = 1.01 * w1;

    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 4; j++) a[i][j] = 0.0;
    a[0][0] = -leak1;
    a[1][0] = w1;
    a[1][1] = -w1;
    a[2][1] = -A2;
    a[2][2] = -leak2;
    a[3][2] = w2;
    a[3][3] = -w2;

    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 3; j++) b[i][j] = 0.0;
    b[0][0] = -A1;
    b[0][1] = -A1 * RATIO1;
    b[2][2] = -A2 * RATIO2;

    for (int k = 0; k < 4; k++) begin
      lambda[k] = a[k][k];
      for (int i = 0; i < 4; i++) modes[i][k] = 0.0;
      modes[k][k] = 1.0;
      for (int i = k + 1; i < 4; i++) begin
        sum = 0.0;
        for (int j = k; j < i; j++) sum += a[i][j] * modes[j][k];
        modes[i][k] = sum / (lambda[k] - a[i][i]);
      end
    end

    // unit lower triangular, so its inverse is too
    for (int k = 0; k < 4; k++) begin
      for (int i = 0; i < 4; i++) inverse[i][k] = 0.0;
      inverse[k][k] = 1.0;
      for (int i = k + 1; i < 4; i++) begin
        sum = 0.0;
        for (int j = k; j < i; j++) sum += modes[i][j] * inverse[j][k];
        inverse[i][k] = -sum;
      end
    end

    for (int i = 0; i < 4; i++)
      for (int j = 0; j < 3; j++) begin
        sum = 0.0;
        for (int k = 0; k < 4; k++) sum += inverse[i][k] * b[k][j];
        drive[i][j] = sum;
      end

    for (int i = 0; i < 4; i++) x[i] = 0.0;
    last_time = 0.0;
    last_vin = 0.0;
    window = 0.0;
    window_slope = 0.0;
    level1 = 0.0;
    level2 = 0.0;
    noise = 0.0;
    last_rise = -1.0;
    period = 0.0;
    bit_held = 1'b0;
    dout = 1'b0;
    noise_seed = SEED;
    jitter_seed = SEED + 7919;
  end

  // EXACT STEP TO THE PRESENT EVENT
  // Between events the input and the DAC pulse are straight lines, so each
  // mode has a closed form: z(h) = e^(l h) z + g (u0 phi1 + u' phi2) with
  // phi1 = (e^(l h) - 1)/l and phi2 = (e^(l h) - 1 - l h)/l^2, taken by
  // series where l h is small because the closed forms cancel there.
  function automatic void advance();
    real now, h, l, z, decay, p1, p2, sum;
    real input_start, input_rate, dac_weight;
    now = $realtime / SECOND;
    h = now - last_time;
    if (h > 0.0) begin
      input_start = last_vin + noise;
      input_rate = (vin - last_vin) / h;
      for (int k = 0; k < 4; k++) begin
        l = lambda[k];
        z = l * h;
        decay = $exp(z);
        if (z > -1.0e-3 && z < 1.0e-3) begin
          p1 = h * (1.0 + z / 2.0 + z * z / 6.0 + z * z * z / 24.0);
          p2 = h * h * (0.5 + z / 6.0 + z * z / 24.0 + z * z * z / 120.0);
        end else begin
          p1 = (decay - 1.0) / l;
          p2 = (decay - 1.0 - z) / (l * l);
        end
        sum = 0.0;
        for (int i = 0; i <= k; i++) sum += inverse[k][i] * x[i];
        dac_weight = drive[k][1] * level1 + drive[k][2] * level2;
        modal[k] = decay * sum + drive[k][0] * (input_start * p1 + input_rate * p2)
                 + dac_weight * (window * p1 + window_slope * p2);
      end
      for (int i = 0; i < 4; i++) begin
        sum = 0.0;
        for (int k = 0; k <= i; k++) sum += modes[i][k] * modal[k];
        x[i] = sum;
      end
      x[0] = limit(x[0], CLIP1);
      x[1] = limit(x[1], CLIP1);
      x[2] = limit(x[2], CLIP2);
      x[3] = limit(x[3], CLIP2);
      window = window + window_slope * h;
    end
    last_time = now;
    last_vin = vin;
  endfunction

  function automatic real jitter_sample();
    if (JITTER <= 0.0) return 0.0;
    return JITTER * $dist_normal(jitter_seed, 0, 1000000) / 1.0e6;
  endfunction

  // DAC EDGES
  // An edge of zero length is a step; otherwise the edge is a ramp that ends
  // with its own event.
  task automatic open_window;
    advance();
    level1 = bit_held ? DAC1_ONE : DAC1_ZERO;
    level2 = bit_held ? DAC2_ONE : DAC2_ZERO;
    if (RISE > 0.0) begin
      window_slope = (1.0 - window) / RISE;
      #(RISE * SECOND) begin
        advance();
        window = 1.0;
        window_slope = 0.0;
      end
    end else window = 1.0;
  endtask

  task automatic close_window;
    advance();
    if (FALL > 0.0) begin
      window_slope = -window / FALL;
      #(FALL * SECOND) begin
        advance();
        window = 0.0;
        window_slope = 0.0;
      end
    end else window = 0.0;
  endtask

  // CLOCK EDGES
  always @(posedge clk) begin
    real delay;
    advance();
    if (last_rise >= 0.0) period = last_time - last_rise;
    last_rise = last_time;
    bit_held = x[3] + OFFSET > 0.0;
    dout <= bit_held;
    if (NOISE_DENSITY > 0.0 && period > 0.0)
      noise = NOISE_DENSITY / $sqrt(2.0 * period) * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    delay = OPEN_DELAY + jitter_sample();
    if (delay < 0.0) delay = 0.0;
    fork
      begin
        #(delay * SECOND) open_window();
      end
    join_none
  end

  always @(negedge clk) begin
    real delay;
    delay = CLOSE_DELAY + jitter_sample();
    if (delay < 0.0) delay = 0.0;
    fork
      begin
        #(delay * SECOND) close_window();
      end
    join_none
  end

  // Integrator outputs at the present time, for testbenches
  function automatic real v1();
    advance();
    return x[1];
  endfunction

  function automatic real v2();
    advance();
    return x[3];
  endfunction

endmodule
