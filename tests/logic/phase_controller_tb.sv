`timescale 1ns/1ps

// Self-checking bench for the phase controller against its sample schedule

module phase_controller_tb;

  localparam real TICK    = 7.8125;
  localparam int  OUTPUTS = 16;
  localparam int  SAMPLES = 6;

  // decisions fed to dec, one a sample, both values in both orders
  localparam logic [15:0] DECISIONS = 16'b0110_1011_1001_0011;

  // every switch is open in reset
  localparam logic [OUTPUTS-1:0] RESET_OUTPUTS = '0;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic dec   = 1'b0;

  logic bit_out, strobe, samp, samp_e, share, sa_clk, xfer, ref_hi, ref_lo, ramp, cto;
  logic xfr_a, xfr_b, trk_a, trk_b, rst;

  phase_controller dut (.*);

  logic [OUTPUTS-1:0] observed;
  assign observed = {bit_out, strobe, samp, samp_e, share, sa_clk, xfer, ref_hi, ref_lo, ramp,
                     cto, xfr_a, xfr_b, trk_a, trk_b, rst};

  function automatic string output_name(input int index);
    case (index)
      15: return "bit_out";  14: return "strobe";  13: return "samp";    12: return "samp_e";
      11: return "share";    10: return "sa_clk";   9: return "xfer";     8: return "ref_hi";
       7: return "ref_lo";    6: return "ramp";     5: return "cto";      4: return "xfr_a";
       3: return "xfr_b";     2: return "trk_a";    1: return "trk_b";    0: return "rst";
      default: return "?";
    endcase
  endfunction

  // Expected outputs in half tick `position` (0 to 63) of a sample, written from the schedule
  // as rise and fall edges in half ticks. ticks < 0 stands for reset and the synchroniser,
  // and ticks 0 to 31 for the reset sample that follows the release.
  function automatic logic [OUTPUTS-1:0] expected(input int ticks, input logic falling,
                                                  input logic decision, input logic previous);
    int   sample, position;
    logic first, a_transfers, a_tracked, b_tracked;
    logic e_bit, e_strobe, e_samp, e_samp_e, e_share, e_sa_clk, e_xfer, e_ref_hi, e_ref_lo;
    logic e_ramp, e_cto, e_xfr_a, e_xfr_b, e_trk_a, e_trk_b;

    if (ticks < 0)
      return RESET_OUTPUTS;

    position = 2 * (ticks % 32) + (falling ? 1 : 0);

    // reset sample: Cf reset 1.0 to 29.0, transfer gates 1.0 to 30.0, tracking 0.5 to 30.5
    if (ticks < 32) begin
      e_xfer  = position >= 2 && position < 60;
      e_trk_a = position >= 1 && position < 61;
      return {6'b0, e_xfer, 4'b0, e_xfer, e_xfer, e_trk_a, e_trk_a,
              position >= 2 && position < 58};
    end

    sample = ticks / 32 - 1;
    first  = sample == 0;

    // pair a transfers in the first sample and every other one after it
    a_transfers = sample % 2 == 0;
    a_tracked   = !first && a_transfers;
    b_tracked   = !first && !a_transfers;

    e_samp    = position >= 2  && position < 12;
    e_samp_e  = position >= 1  && position < 11;
    e_share   = position >= 13 && position < 17;
    e_sa_clk  = position >= 15 && position < 17;
    e_strobe  = position >= 16 && position < 18;
    e_bit     = position >= 16 ? decision : previous;
    e_xfer    = position >= 18;
    e_ref_hi  = (position >= 17 &&  decision) || (position < 1 && !first &&  previous);
    e_ref_lo  = (position >= 17 && !decision) || (position < 1 && !first && !previous);
    e_ramp    = position >= 20 && position < 62;
    e_cto     = position >= 44 && position < 62;
    e_xfr_a   = position >= 18 &&  a_transfers;
    e_xfr_b   = position >= 18 && !a_transfers;
    e_trk_a   = (position >= 19 && !a_transfers) || (position < 1 && a_tracked);
    e_trk_b   = (position >= 19 &&  a_transfers) || (position < 1 && b_tracked);

    return {e_bit, e_strobe, e_samp, e_samp_e, e_share, e_sa_clk, e_xfer, e_ref_hi, e_ref_lo,
            e_ramp, e_cto, e_xfr_a, e_xfr_b, e_trk_a, e_trk_b, 1'b0};
  endfunction

  // bench state
  int   ticks = -1;
  int   release_edges = 0;
  int   decision_count = 0;
  int   checks = 0;
  int   failures = 0;
  logic decision = 1'b0;
  logic previous = 1'b0;

  task automatic check(input string where);
    logic [OUTPUTS-1:0] want;
    want = expected(ticks, clk == 1'b0, decision, previous);
    checks++;
    for (int index = 0; index < OUTPUTS; index++)
      if (observed[index] !== want[index]) begin
        failures++;
        if (failures <= 20)
          $display("%s: %s is %b, expected %b at %0.3f ns (sample %0d, tick %0d%s)", where,
                   output_name(index), observed[index], want[index], $realtime, ticks / 32,
                   ticks % 32, clk ? ".0" : ".5");
      end
  endtask

  // clock
  always #(TICK / 2) clk = ~clk;

  // The reset sample starts on the second rising edge after RST_N is released.
  always @(negedge rst_n) begin
    ticks = -1;
    release_edges = 0;
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      ticks = -1;
      release_edges = 0;
    end else if (ticks < 0) begin
      release_edges++;
      if (release_edges == 2)
        ticks = 0;
    end else begin
      ticks++;
    end

    if (ticks >= 32 && ticks % 32 == 0) begin
      previous = ticks == 32 ? 1'b0 : decision;
      decision = DECISIONS[decision_count % 16];
      decision_count++;
    end
  end

  // Check a quarter tick after every edge. dec carries the decision only from 7.75 to 8.25,
  // so a capture on the wrong edge reads its complement.
  always @(clk) begin
    #(TICK / 4);
    check("schedule");
    if (ticks >= 0 && ticks % 32 == 7 && !clk)
      dec = decision;
    else
      dec = ~decision;
  end

  task automatic wait_ticks(input real count);
    #(count * TICK);
  endtask

  // CLK rises at (k + 0.5) TICK. The resets below fall in tick 11 of the seventh sample and
  // in tick 2 of the next seventh sample, and the second one is shorter than half a tick.
  initial begin
    #1.0 rst_n = 1'b0;
    wait_ticks(3.6);
    rst_n = 1'b1;
    wait_ticks(32 * SAMPLES + 13.3);

    // reset during a ramp
    rst_n = 1'b0;
    #0.2 check("asynchronous reset");
    wait_ticks(4.1);
    rst_n = 1'b1;
    wait_ticks(32 * SAMPLES + 4.0);

    // reset pulse between two edges, while sampling
    rst_n = 1'b0;
    #0.2 check("asynchronous reset");
    #1.0 rst_n = 1'b1;
    wait_ticks(32 * SAMPLES + 2.0);

    $display("%0d checks of %0d outputs, %0d decisions", checks, OUTPUTS, decision_count);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "phase controller schedule failed");
    $finish;
  end

endmodule
