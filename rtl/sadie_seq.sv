// SADIE conversion sequencer

module sadie_seq #(
  parameter int SETTLE_MIN = 13
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] settle,
  input  logic [12:0] window,
  input  logic        bit_in,
  output logic [12:0] count,
  output logic        ready,
  output logic        pd,
  output logic        hold,
  output logic        cmp_clk
);

  typedef enum logic [1:0] {SLEEP, SETTLE, CONVERT, FINISH} state_t;

  state_t      state;
  logic [2:0]  start_sync;
  logic [15:0] settle_target;
  logic [15:0] settle_count;
  logic [12:0] window_target;
  logic [12:0] decisions;
  logic        gate_enable;
  logic        sample_valid;

  // synchronise START and take its rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], start};

  wire start_edge = start_sync[1] & ~start_sync[2];

  // raise SETTLE to the wake-up floor and WINDOW to one decision
  always_comb begin
    settle_target = (settle < 16'(SETTLE_MIN)) ? 16'(SETTLE_MIN) : settle;
    window_target = (window == 13'd0) ? 13'd1 : window;
  end

  // sequence
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= SLEEP;
      settle_count <= '0;
      decisions    <= '0;
      count        <= '0;
      ready        <= 1'b0;
      pd           <= 1'b1;
      hold         <= 1'b1;
      gate_enable  <= 1'b0;
      sample_valid <= 1'b0;
    end else begin
      // count the decision made on the previous gated edge
      sample_valid <= gate_enable;
      if (sample_valid && bit_in) count <= count + 13'd1;

      case (state)
        SLEEP: if (start_edge) begin
          state        <= SETTLE;
          pd           <= 1'b0;
          ready        <= 1'b0;
          count        <= '0;
          settle_count <= 16'd1;
        end

        SETTLE: if (settle_count >= settle_target) begin
          state       <= CONVERT;
          hold        <= 1'b0;
          gate_enable <= 1'b1;
          decisions   <= 13'd1;
        end else begin
          settle_count <= settle_count + 16'd1;
        end

        CONVERT: if (decisions >= window_target) begin
          state       <= FINISH;
          gate_enable <= 1'b0;
        end else begin
          decisions <= decisions + 13'd1;
        end

        // the last decision is counted on this edge
        FINISH: begin
          state <= SLEEP;
          ready <= 1'b1;
          pd    <= 1'b1;
          hold  <= 1'b1;
        end

        default: state <= SLEEP;
      endcase
    end
  end

  // gate the comparator clock with the kit's latch-based cell
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .GCLK (cmp_clk),
    .GATE (gate_enable),
    .CLK  (clk)
  );

endmodule
