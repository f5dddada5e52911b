// SADIE model conversion record
`timescale 1ns / 1ps

module dr_tb;

  localparam real PERIOD_NS = 10000.0;

  real  i_in, i_src, i_snk, i_os, c_int, g_leak, v_cmp, i_noise;
  real  i_low, i_high;
  int   seed, cycles, inputs, repeats;
  int   ones;
  logic pd, hold, cmp_clk;
  logic bit_out;
  real  v_int;

  sadie_model dut (
    .pd      (pd),
    .hold    (hold),
    .cmp_clk (cmp_clk),
    .i_in    (i_in),
    .i_src   (i_src),
    .i_snk   (i_snk),
    .i_os    (i_os),
    .c_int   (c_int),
    .g_leak  (g_leak),
    .v_cmp   (v_cmp),
    .i_noise (i_noise),
    .seed    (seed),
    .bit_out (bit_out),
    .v_int   (v_int)
  );

  // read a real plusarg that must be given
  function automatic real required_real(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing +%s=", name);
    return value;
  endfunction

  function automatic int required_int(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing +%s=", name);
    return value;
  endfunction

  initial begin
    i_src   = required_real("i_src");
    i_snk   = required_real("i_snk");
    i_os    = required_real("i_os");
    c_int   = required_real("c_int");
    g_leak  = required_real("g_leak");
    v_cmp   = required_real("v_cmp");
    i_noise = required_real("i_noise");
    i_low   = required_real("i_low");
    i_high  = required_real("i_high");
    seed    = required_int("seed");
    cycles  = required_int("cycles");
    inputs  = required_int("inputs");
    repeats = required_int("repeats");
    if (inputs < 1 || repeats < 1 || cycles < 1) $fatal(1, "empty record");

    pd      = 1'b1;
    hold    = 1'b1;
    cmp_clk = 1'b0;
    i_in    = 0.0;
    #(PERIOD_NS);

    for (int k = 0; k < inputs; k++) begin
      i_in = (inputs == 1) ? i_low : i_low + (i_high - i_low) * k / (inputs - 1);
      for (int r = 0; r < repeats; r++) begin
        // wake and open hold one period before the first counted edge, as the sequencer does
        // The model integrates everything since its last hold or pd event once hold opens, so a
        // settling wait in hold would be counted as charge. pd falls in the same time step, and
        // the #0 lets the model clear its state before hold opens.
        pd = 1'b0;
        #0;
        hold = 1'b0;
        ones = 0;
        #(PERIOD_NS / 2);
        repeat (cycles) begin
          #(PERIOD_NS / 2) cmp_clk = 1'b1;
          #(PERIOD_NS / 4) ones += bit_out;
          #(PERIOD_NS / 4) cmp_clk = 1'b0;
        end

        // report and sleep
        $display("conversion %0d %0d %.9e %0d", k, r, i_in, ones);
        #(PERIOD_NS / 2);
        hold = 1'b1;
        pd   = 1'b1;
        #(PERIOD_NS);
      end
    end
    $finish;
  end

endmodule
