`timescale 1ns/1ns

// The phase controller counts 32 ticks of CLK per sample and drives every switch of the
// modulator from that count. Each output is a flip-flop of its own, clocked on the CLK edge
// at which it moves, so no gate can glitch an analog switch. RST_N opens every switch at once
// and is released through a two-flop synchroniser. The first sample after the release only
// resets the integrators, with their loads on the outputs, so every boosted gate has been
// off before it first turns on, even when the supply comes up with RST_N low.

module phase_controller (
  input  logic clk, rst_n, dec,
  output logic bit_out, strobe, samp, samp_e, share, sa_clk, xfer, ref_hi, ref_lo, ramp, cto,
               xfr_a, xfr_b, trk_a, trk_b, rst
);

  logic       sync;
  logic       run;
  logic       init;
  logic [4:0] t;
  logic       sel;
  logic       transfer;
  logic       clearing;
  logic       loading;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync <= 1'b0;
      run  <= 1'b0;
    end else begin
      sync <= 1'b1;
      run  <= sync;
    end

  // tick counter and the reset sample
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      t    <= '0;
      init <= 1'b1;
    end else begin
      t <= t + 5'd1;
      if (t == 5'd31)
        init <= 1'b0;
    end

  // A rising-edge register takes at edge k the value it holds in tick k, so it decodes the
  // tick that is ending, t = k - 1.
  assign transfer = !init && t >= 5'd8 && t <= 5'd30;

  // Reset sample: Cf reset from 1.0 to 29.0, transfer gates from 1.0 to 30.0, tracking
  // gates from 0.5 to 30.5, so the loads settle on the reset outputs.
  assign clearing = init && t <= 5'd27;
  assign loading  = init && t <= 5'd28;

  // Decision and pair select. sel = 0 transfers pair a, and sel is 1 in reset so that the
  // first transfer uses pair a.
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      bit_out <= 1'b0;
      sel     <= 1'b1;
    end else if (!init && t == 5'd7) begin
      bit_out <= dec;
      sel     <= ~sel;
    end

  // transfer and ramp phases
  always_ff @(posedge clk or negedge run)
    if (!run) begin
      strobe <= 1'b0;
      samp   <= 1'b0;
      xfer   <= 1'b0;
      xfr_a  <= 1'b0;
      xfr_b  <= 1'b0;
      ramp   <= 1'b0;
      cto    <= 1'b0;
      rst    <= 1'b0;
    end else begin
      strobe <= !init && t == 5'd7;
      samp   <= !init && t <= 5'd4;
      xfer   <= transfer || loading;
      xfr_a  <= (transfer && !sel) || loading;
      xfr_b  <= (transfer &&  sel) || loading;
      ramp   <= !init && t >= 5'd9 && t <= 5'd29;
      cto    <= !init && t >= 5'd21 && t <= 5'd29;
      rst    <= clearing;
    end

  // falling-edge phases, from the tick in progress
  always_ff @(negedge clk or negedge run)
    if (!run) begin
      samp_e <= 1'b0;
      share  <= 1'b0;
      sa_clk <= 1'b0;
      ref_hi <= 1'b0;
      ref_lo <= 1'b0;
      trk_a  <= 1'b0;
      trk_b  <= 1'b0;
    end else begin
      samp_e <= !init && t <= 5'd4;
      ref_hi <= !init && t >= 5'd8 &&  bit_out;
      ref_lo <= !init && t >= 5'd8 && !bit_out;
      share  <= !init && (t == 5'd6 || t == 5'd7);
      sa_clk <= !init && t == 5'd7;
      trk_a  <= (!init && t >= 5'd9 &&  sel) || (init && t <= 5'd29);
      trk_b  <= (!init && t >= 5'd9 && !sel) || (init && t <= 5'd29);
    end

endmodule
