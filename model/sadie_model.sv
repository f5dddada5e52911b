// SADIE front end, real-number model

`timescale 1ns / 1ps

module sadie_model (
  input  logic pd,        // power-down, active high
  input  logic hold,      // integrator held at reset, active high
  input  logic cmp_clk,   // comparator clock from the sequencer
  input  real  i_in,      // working-electrode current, anodic positive (A)
  input  real  i_src,     // reference source current into the integrator node (A)
  input  real  i_snk,     // reference sink current out of the integrator node (A)
  input  real  i_os,      // integrator offset current (A)
  input  real  c_int,     // integrating capacitance (F)
  input  real  g_leak,    // leakage conductance across Cint (S)
  input  real  v_cmp,     // comparator offset referred to v_int (V)
  input  real  i_noise,   // rms input noise current averaged over one clock period (A)
  input  int   seed,      // seed of the noise generator, taken at the first decision
  output logic bit_out,   // comparator decision
  output real  v_int      // integrator state (V)
);

  real    t_last;         // time up to which v_int is integrated (s)
  real    i_n;            // noise current of the cycle now running (A)
  int     noise_state;
  logic   seeded;
  logic   held;           // hold or power-down over the interval that ends now

  initial begin
    v_int       = 0.0;
    t_last      = 0.0;
    i_n         = 0.0;
    bit_out     = 1'b0;
    seeded      = 1'b0;
    noise_state = 0;
    held        = 1'b1;
  end

  // The state v_int is the charge on Cint over Cint, and the CTIA output sits at VWES + v_int, so
  // anodic current raises it. Each rising edge of cmp_clk decides the bit from v_int, and the bit
  // steers the source (bit = 1) or the sink (bit = 0) into the integrator node until the next edge:
  //
  //   dv_int/dt = (i_in + i_os + i_n - (bit ? i_src : -i_snk) - g_leak * v_int) / c_int
  //   bit       = v_int > v_cmp
  //
  // so the ones density settles at D = (i_in + i_os + i_snk) / (i_src + i_snk). Hold shorts Cint
  // and parks the reference in its dumps, and power-down holds the bit low. i_n is the input noise
  // averaged over one period, drawn for each cycle from a seeded normal generator of rms i_noise.

  // integrate from t_last to now with the bit, noise and hold state of the interval that ends here
  task automatic advance();
    real t_now, dt, i_ref;
    t_now = $realtime * 1e-9;
    dt    = t_now - t_last;
    if (held) begin
      v_int = 0.0;
    end else if (dt > 0.0) begin
      i_ref = bit_out ? i_src : -i_snk;
      v_int = v_int + dt * (i_in + i_os + i_n - i_ref - g_leak * v_int) / c_int;
    end
    t_last = t_now;
    held   = hold || pd;
  endtask

  // the hold switch opens or closes, or the macro sleeps or wakes
  always @(hold or pd) begin
    advance();
    if (pd) bit_out = 1'b0;
  end

  // comparator decision and the next cycle's noise
  always @(posedge cmp_clk) begin
    advance();
    if (!seeded) begin
      noise_state = seed;
      seeded      = 1'b1;
    end
    if (!(hold || pd)) begin
      bit_out = v_int > v_cmp;
      i_n     = i_noise * $dist_normal(noise_state, 0, 1000000) * 1e-6;
    end
  end

endmodule
