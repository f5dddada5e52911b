// SADIE model density testbench
`timescale 1ns / 1ps

module tb_density;

  // hold falls at 5 us and the clock rises at 15 us and every 10 us after, as in the density bench
  localparam real HOLD_RELEASE_NS = 5000.0;
  localparam real FIRST_EDGE_NS   = 15000.0;
  localparam real PERIOD_NS       = 10000.0;

  logic pd;
  logic hold;
  logic cmp_clk;
  logic bit_out;
  real  v_int;

  real i_in, i_src, i_snk, i_os, c_int, g_leak, v_cmp, i_noise;
  int  seed, skip, cycles, ones, decision;

  sadie_model dut (
    .pd(pd), .hold(hold), .cmp_clk(cmp_clk), .i_in(i_in), .i_src(i_src), .i_snk(i_snk),
    .i_os(i_os), .c_int(c_int), .g_leak(g_leak), .v_cmp(v_cmp), .i_noise(i_noise), .seed(seed),
    .bit_out(bit_out), .v_int(v_int)
  );

  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value)) begin
      $fatal(1, "+%s missing", name);
    end
    return value;
  endfunction

  function automatic int int_arg(input string name, input int fallback);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = fallback;
    return value;
  endfunction

  initial begin
    // read the stimulus and the fitted parameters
    i_in    = real_arg("i_in");
    i_src   = real_arg("i_src");
    i_snk   = real_arg("i_snk");
    i_os    = real_arg("i_os");
    c_int   = real_arg("c_int");
    g_leak  = real_arg("g_leak");
    v_cmp   = real_arg("v_cmp");
    i_noise = real_arg("i_noise");
    seed    = int_arg("seed", 1);
    skip    = int_arg("skip", 15);
    cycles  = int_arg("cycles", 200);
    if (c_int <= 0.0 || cycles <= 0 || skip < 0) begin
      $fatal(1, "c_int must be positive and cycles at least one");
    end
    $display("model: %0d decisions after %0d, i_in %g A", cycles, skip, i_in);

    // power up in hold
    pd      = 1'b0;
    hold    = 1'b1;
    cmp_clk = 1'b0;
    ones    = 0;
    #(HOLD_RELEASE_NS) hold = 1'b0;
    #(FIRST_EDGE_NS - HOLD_RELEASE_NS);

    // clock the comparator and count the bits, each read halfway to the next edge
    for (decision = 0; decision < skip + cycles; decision++) begin
      cmp_clk = 1'b1;
      #(PERIOD_NS / 2) cmp_clk = 1'b0;
      if (decision >= skip) ones += bit_out;
      #(PERIOD_NS / 2);
    end

    $display("ones = %0d", ones);
    $display("cycles = %0d", cycles);
    $display("density = %.6f", real'(ones) / cycles);
    $finish;
  end

endmodule
