// ==============================================================================
// honsa_dsm_tb.sv           Tone record through the modulator model
// ==============================================================================
// Plusargs: clocks, lead, amp (differential peak, V), freq (Hz), phase (rad,
// cosine), xin0 (the coupling node at clock 0, the source's value there
// unless given) and x2_0 (initial states, V), bits (output file) and states
// (optional file of bs, x1, x2 and xin a clock). The source is read at the
// end of phase 1, where Cs1 takes its sample. Each clock's line holds the
// decision that its DAC uses and the states at the end of its phase 1.

`timescale 1ns/1ps

module honsa_dsm_tb;

  localparam real TCLK   = 156.25;   // ns
  localparam real SAMPLE = 71.125;   // end of phase 1 in the clock, ns
  localparam real PI     = 3.14159265358979323846;

  logic clk = 1'b0;
  logic en  = 1'b1;
  logic cal = 1'b0;
  logic [5:0] trim = 6'd32;
  real  u = 0.0;
  logic bs;
  real  xin, x1, x2;

  honsa_dsm_model dut (.clk(clk), .en(en), .cal(cal), .trim(trim), .u(u),
                       .bs(bs), .xin(xin), .x1(x1), .x2(x2));

  integer clocks = 0, lead = 0, bits_fd = 0, states_fd = 0;
  real amp = 0.0, freq = 40.0e3, phase = 0.0, xin0 = 0.0, x2_0 = 0.0;
  string bits_path, states_path;

  function automatic real source(input integer k);
    return amp * $cos(2.0 * PI * freq * (k * TCLK + SAMPLE) * 1.0e-9 + phase);
  endfunction

  initial begin
    if (!$value$plusargs("clocks=%d", clocks) || clocks <= 0) $fatal(1, "+clocks=N is required");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "+bits=FILE is required");
    void'($value$plusargs("lead=%d", lead));
    void'($value$plusargs("amp=%f", amp));
    void'($value$plusargs("freq=%f", freq));
    void'($value$plusargs("phase=%f", phase));
    xin0 = source(0);
    void'($value$plusargs("xin0=%f", xin0));
    void'($value$plusargs("x2_0=%f", x2_0));
    bits_fd = $fopen(bits_path, "w");
    if (bits_fd == 0) $fatal(1, "cannot write %0s", bits_path);
    if ($value$plusargs("states=%s", states_path)) begin
      states_fd = $fopen(states_path, "w");
      if (states_fd == 0) $fatal(1, "cannot write %0s", states_path);
    end

    // start from the source's value at clock 0, with Cc already charged
    #1;
    u = source(0);
    dut.u_last = u;
    dut.xin = xin0;
    dut.x2 = x2_0;

    for (integer k = 0; k < lead + clocks; k++) begin
      u = source(k);
      if (k >= lead) begin
        $fwrite(bits_fd, "%0d", bs);
        if (states_fd != 0) $fwrite(states_fd, "%0d %.15e %.15e %.15e\n", bs, x1, x2, xin);
      end
      #1 clk = 1'b1;
      #1 clk = 1'b0;
    end

    $fwrite(bits_fd, "\n");
    $fclose(bits_fd);
    if (states_fd != 0) $fclose(states_fd);
    $finish;
  end

endmodule
