// ==============================================================================
// honsa_dsm.sv              Real-number model of the modulator, a clock a step
// ==============================================================================
// Differential voltages throughout. One rising edge of clk is one whole clock:
// Cs1, Cs2 and Cr sample in phase 1, both integrators take their charge in
// phase 2, and the comparator decides on x2 as phase 2 ends. Every figure that
// a corner moves is a variable loaded from a parameter file (+params=FILE);
// without one the blocks are ideal and the loop is the architecture's.

`timescale 1ns/1ps

module honsa_dsm_model (
  input  logic       clk,
  input  logic       en,
  input  logic       cal,
  input  logic [5:0] trim,
  input  real        u,           // source, differential, V
  output logic       bs,
  output real        xin,         // coupling node
  output real        x1,
  output real        x2
);

  // ----------------------------------------------------------------------------
  // Parameters, ideal defaults
  // ----------------------------------------------------------------------------
  localparam real A1_REFERRED = 0.16;   // offsets and trim weights are x1 drift / 0.16
  localparam int  TABLE       = 13;     // static error at -0.6 ... +0.6 V, 0.1 V apart
  localparam int  KEYS        = 34;

  real alpha      = 0.0;      // coupling node charge taken by Cs1 a clock
  real cs1_share  = 1.0;      // part of that charge on Cs1 itself, the rest on wiring
  real a1         = 0.16;     // x1 per volt sampled on Cs1
  real dac1       = 0.128;    // x1 per decision, b1 times the DAC level
  real g          = 2.0e-3;   // x1 per volt of x2 through Cr
  real a2         = 0.5;      // x2 per volt of x1
  real dac2       = 0.128;    // x2 per decision
  real cs1_ci     = 0.0;      // switched capacitance on the summing node / Ci1
  real cal_cs_ci  = 0.0;      // the same with Cs1 and Cr idle
  real cp1_ci     = 0.0;      // fixed capacitance on the summing node / Ci1
  real cs2_ci     = 0.0;
  real cp2_ci     = 0.0;
  real sr1        = 1.0e9;    // slew rate, V/ns
  real tau1       = 0.0;      // settling time constant, ns
  real sr2        = 1.0e9;
  real tau2       = 0.0;
  real t2         = 68.0;     // phase-2 window, ns
  real dead1      = 0.0;      // start of phase 2 lost to the summing-node kick, ns
  real dead2      = 0.0;
  real vos1       = 0.0;      // OTA1's summing-node offset
  real k_dac      = 1.3352;   // (Cd1 + trim)/Cs1
  real k_r        = 0.0125;   // Cr/Cs1
  real q_cal      = 0.0;      // switch charge with Cs1 and Cr idle, input-referred
  real q_cs1      = 0.0;      // switch charge of Cs1 and Cr in conversion only
  real cmp_offset = 0.0;
  real cmp_noise  = 0.0;      // RMS a decision
  real n_ota1     = 0.0;      // RMS a clock at the input, white
  real n_ota2     = 0.0;
  real n_rest     = 0.0;
  real n_ktc      = 0.0;
  real trim_w [0:5];          // signed weight of each trim bit, input-referred
  real e1 [0:TABLE-1];        // summing-node voltage against output
  real e2 [0:TABLE-1];

  integer seed_ota1 = 1, seed_ota2 = 2, seed_rest = 3, seed_ktc = 4, seed_cmp = 5;
  bit [31:0] stream [0:4];

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------
  // One key a line, then its value, or its six or thirteen values for trim_w,
  // e1 and e2. Every key must appear exactly once, so a file from another
  // reader fails.
  string path;
  reg [8*16:1] key;
  real value;
  integer fd, count;
  bit [KEYS-1:0] seen;

  function automatic real next_value();
    real result;
    if ($fscanf(fd, "%f", result) != 1) $fatal(1, "no value for %0s in %0s", key, path);
    return result;
  endfunction

  task automatic take(input int slot);
    if (seen[slot]) $fatal(1, "parameter %0s given twice in %0s", key, path);
    seen[slot] = 1'b1;
  endtask

  initial begin
    for (int b = 0; b < 6; b++) trim_w[b] = 0.0;
    for (int i = 0; i < TABLE; i++) begin
      e1[i] = 0.0;
      e2[i] = 0.0;
    end
    if ($value$plusargs("params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "no parameter file %0s", path);
      seen = '0;
      while ($fscanf(fd, "%s", key) == 1) begin
        case (key)
          "alpha":      begin take(0);  alpha      = next_value(); end
          "cs1_share":  begin take(1);  cs1_share  = next_value(); end
          "a1":         begin take(2);  a1         = next_value(); end
          "dac1":       begin take(3);  dac1       = next_value(); end
          "g":          begin take(4);  g          = next_value(); end
          "a2":         begin take(5);  a2         = next_value(); end
          "dac2":       begin take(6);  dac2       = next_value(); end
          "cs1_ci":     begin take(7);  cs1_ci     = next_value(); end
          "cal_cs_ci":  begin take(8);  cal_cs_ci  = next_value(); end
          "cp1_ci":     begin take(9);  cp1_ci     = next_value(); end
          "cs2_ci":     begin take(10); cs2_ci     = next_value(); end
          "cp2_ci":     begin take(11); cp2_ci     = next_value(); end
          "sr1":        begin take(12); sr1        = next_value(); end
          "tau1":       begin take(13); tau1       = next_value(); end
          "sr2":        begin take(14); sr2        = next_value(); end
          "tau2":       begin take(15); tau2       = next_value(); end
          "t2":         begin take(16); t2         = next_value(); end
          "vos1":       begin take(17); vos1       = next_value(); end
          "k_dac":      begin take(18); k_dac      = next_value(); end
          "k_r":        begin take(19); k_r        = next_value(); end
          "q_cal":      begin take(20); q_cal      = next_value(); end
          "q_cs1":      begin take(21); q_cs1      = next_value(); end
          "cmp_offset": begin take(22); cmp_offset = next_value(); end
          "cmp_noise":  begin take(23); cmp_noise  = next_value(); end
          "n_ota1":     begin take(24); n_ota1     = next_value(); end
          "n_ota2":     begin take(25); n_ota2     = next_value(); end
          "n_rest":     begin take(26); n_rest     = next_value(); end
          "n_ktc":      begin take(27); n_ktc      = next_value(); end
          "trim_w":     begin take(28); for (int b = 0; b < 6; b++) trim_w[b] = next_value(); end
          "e1":         begin take(29); for (int i = 0; i < TABLE; i++) e1[i] = next_value(); end
          "e2":         begin take(30); for (int i = 0; i < TABLE; i++) e2[i] = next_value(); end
          "dead1":      begin take(32); dead1      = next_value(); end
          "dead2":      begin take(33); dead2      = next_value(); end
          "end":        take(31);
          default:      $fatal(1, "unknown parameter %0s in %0s", key, path);
        endcase
      end
      $fclose(fd);
      if (seen != {KEYS{1'b1}}) $fatal(1, "parameters missing from %0s (mask %b)", path, seen);
    end
    void'($value$plusargs("seed_ota1=%d", seed_ota1));
    void'($value$plusargs("seed_ota2=%d", seed_ota2));
    void'($value$plusargs("seed_rest=%d", seed_rest));
    void'($value$plusargs("seed_ktc=%d", seed_ktc));
    void'($value$plusargs("seed_cmp=%d", seed_cmp));
    stream[0] = (seed_ota1 == 0) ? 1 : seed_ota1;
    stream[1] = (seed_ota2 == 0) ? 1 : seed_ota2;
    stream[2] = (seed_rest == 0) ? 1 : seed_rest;
    stream[3] = (seed_ktc  == 0) ? 1 : seed_ktc;
    stream[4] = (seed_cmp  == 0) ? 1 : seed_cmp;
  end

  // ----------------------------------------------------------------------------
  // Block equations
  // ----------------------------------------------------------------------------
  // Summing-node voltage that holds output x, by linear interpolation
  function automatic real static_error(input int stage, input real x);
    real position;
    int i;
    position = (x + 0.6) / 0.1;
    i = $floor(position);
    if (i < 0) i = 0;
    if (i > TABLE - 2) i = TABLE - 2;
    if (stage == 1) return e1[i] + (position - i) * (e1[i + 1] - e1[i]);
    return e2[i] + (position - i) * (e2[i + 1] - e2[i]);
  endfunction

  // Move left undone at the end of phase 2: slew at sr until the rest is
  // sr*tau, then an exponential with tau
  function automatic real unsettled(input real move, input real sr, input real tau, input real window);
    real size, linear, slewing;
    size = (move < 0.0) ? -move : move;
    linear = sr * tau;
    if (size <= linear)
      return (tau > 0.0) ? move * $exp(-window / tau) : 0.0;
    slewing = (size - linear) / sr;
    if (slewing >= window)
      return move * (1.0 - sr * window / size);
    return ((move < 0.0) ? -linear : linear) * ((tau > 0.0) ? $exp(-(window - slewing) / tau) : 0.0);
  endfunction

  // Charge conservation on a summing node with finite gain, then the part of
  // an unfinished move that the input capacitors throw away in phase 1:
  //   x' (1 + 1/A-terms) from  Ci (x' - x) = Q + (Ci + Cp)(e(x') - e(x)) + Cs e(x')
  function automatic real integrate(input real x, input real step, input int stage,
                                    input real cs, input real cp, input real sr, input real tau,
                                    input real window);
    real target, left;
    target = x + step;
    repeat (3)
      target = x + step + (1.0 + cp) * (static_error(stage, target) - static_error(stage, x))
                        + cs * static_error(stage, target);
    left = unsettled(target - x, sr, tau, window);
    return target - left * cs / (1.0 + cp + cs);
  endfunction

  function automatic real trim_level(input logic [5:0] code);
    real level;
    level = 0.0;
    for (int b = 0; b < 5; b++) if (code[b]) level += trim_w[b];
    if (!code[5]) level -= trim_w[5];
    return level;
  endfunction

  // Normal numbers from xorshift32 and Box-Muller. $dist_normal gives other
  // numbers in each simulator, so it is not used.

  function automatic real uniform(input int source);
    bit [31:0] x;
    x = stream[source];
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    stream[source] = x;
    return (real'(x) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian(input int source);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(source)));
    return radius * $cos(6.283185307179586 * uniform(source));
  endfunction

  // ----------------------------------------------------------------------------
  // One clock
  // ----------------------------------------------------------------------------
  real u_last = 0.0;
  real sample, charge1, charge2, x1_next, x2_next, summing, noise;
  real d;

  initial begin
    xin = 0.0;
    x1  = 0.0;
    x2  = 0.0;
    bs  = 1'b0;
  end

  always @(posedge clk) begin
    d = bs ? 1.0 : -1.0;
    summing = vos1;

    // coupling node follows the source through Cc
    xin = xin + (u - u_last);
    u_last = u;
    if (cal) xin = 0.0;

    if (!en) begin
      x1 = 0.0;
      x2 = 0.0;
      bs = 1'b0;
    end else begin
      // input-referred noise a clock
      noise = n_ota1 * gaussian(0) + n_ota2 * gaussian(1)
            + n_rest * gaussian(2) + n_ktc * gaussian(3);

      // phase 1: Cs1 takes (xin + vos1) from Cc, unless idle in calibration
      sample = xin;
      if (!cal) xin = xin - alpha * (xin + cs1_share * summing);

      // phase 2, first integrator
      charge1 = A1_REFERRED * (k_dac * summing + q_cal + trim_level(trim) + noise) - dac1 * d;
      if (!cal)
        charge1 += a1 * (sample + summing) + A1_REFERRED * (k_r * summing + q_cs1) - g * x2;
      x1_next = integrate(x1, charge1, 1, cal ? cal_cs_ci : cs1_ci, cp1_ci, sr1, tau1, t2 - dead1);

      // phase 2, second integrator on the x1 that Cs2 sampled in phase 1
      charge2 = a2 * x1 - dac2 * d;
      x2_next = integrate(x2, charge2, 2, cs2_ci, cp2_ci, sr2, tau2, t2 - dead2);

      x1 = x1_next;
      x2 = x2_next;

      // decision at the end of phase 2
      bs = (x2 + cmp_offset + cmp_noise * gaussian(4)) > 0.0;
    end
  end

endmodule
