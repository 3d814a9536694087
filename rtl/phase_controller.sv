`timescale 1ns/1ns

// The phase controller counts 32 ticks of CLK per sample and drives every switch of the
// modulator from that count. Each output is a flip-flop of its own, clocked on the CLK edge
// at which it moves, so no gate can glitch an analog switch. In reset the transfer and
// tracking switches are closed, so that every load starts from the reset integrators.
// RST_N asserts the reset at once and is released through a two-flop synchroniser, and the
// first sample starts on the edge that releases it.

module phase_controller (
  input  logic clk, rst_n, dec,
  output logic bit_out, strobe, samp, samp_e, share, sa_clk, xfer, ref_hi, ref_lo, ramp, cto,
               xfr_a, xfr_b, trk_a, trk_b, rst
);

  logic       sync;
  logic       run;
  logic [4:0] t;
  logic       sel;
  logic       transfer;
  
  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync <= 1'b0;
      rst  <= 1'b1;
    end else begin
      sync <= 1'b1;
      rst  <= ~sync;
    end

  assign run = ~rst;

  // tick counter
  always_ff @(posedge clk or negedge run)
    if (!run) t <= '0;
    else      t <= t + 5'd1;

  // A rising-edge register takes at edge k the value it holds in tick k, so it decodes the
  // tick that is ending, t = k - 1.
  assign transfer = t >= 5'd8 && t <= 5'd30;

  // Decision and pair select. sel = 0 transfers pair a, and sel is 1 in reset so that the
  // first transfer uses pair a.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      bit_out <= 1'b0;
      sel     <= 1'b1;
    end else if (t == 5'd7) begin
      bit_out <= dec;
      sel     <= ~sel;
    end

  // transfer and ramp phases
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      strobe <= 1'b0;
      samp   <= 1'b0;
      xfer   <= 1'b1;
      xfr_a  <= 1'b1;
      xfr_b  <= 1'b1;
      ramp   <= 1'b0;
      cto    <= 1'b0;
    end else begin
      strobe <= t == 5'd7;
      samp   <= t <= 5'd4;
      xfer   <= transfer;
      xfr_a  <= transfer && !sel;
      xfr_b  <= transfer &&  sel;
      ramp   <= t >= 5'd9 && t <= 5'd29;
      cto    <= t >= 5'd21 && t <= 5'd29;
    end

  // falling-edge phases, from the tick in progress
  always_ff @(negedge clk or negedge run)
    if (!run) begin
      samp_e <= 1'b0;
      share  <= 1'b0;
      sa_clk <= 1'b0;
      ref_hi <= 1'b0;
      ref_lo <= 1'b0;
      trk_a  <= 1'b1;
      trk_b  <= 1'b1;
    end else begin
      samp_e <= t <= 5'd4;
      ref_hi <= t >= 5'd8 &&  bit_out;
      ref_lo <= t >= 5'd8 && !bit_out;
      share  <= t == 5'd6 || t == 5'd7;
      sa_clk <= t == 5'd7;
      trk_a  <= t >= 5'd9 &&  sel;
      trk_b  <= t >= 5'd9 && !sel;
    end

endmodule
