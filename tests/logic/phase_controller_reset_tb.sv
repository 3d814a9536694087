`timescale 1ns/1ps

// Reset test: no phase controller output may be unknown once RST_N has been asserted

module phase_controller_reset_tb;

  localparam real TICK    = 7.8125;
  localparam int  OUTPUTS = 16;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic dec   = 1'bx;
  logic run_clock = 1'b0;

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

  logic [OUTPUTS-1:0] unknown = '0;
  int checks = 0;

  task automatic check;
    checks++;
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(observed[index]) && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("%s unknown at %0.3f ns", output_name(index), $realtime);
      end
  endtask

  always #(TICK / 2) if (run_clock) clk = ~clk;

  always @(clk) begin
    #(TICK / 4);
    check;
  end

  task automatic wait_until(input real ticks);
    #(ticks * TICK - $realtime);
  endtask

  // CLK rises at (k + 0.5) TICK, so tick 0 of the first sample starts at 5.5 TICK. dec is
  // known only from tick 6 to 10 of each sample, so an unknown dec must reach no output but
  // the decision.
  initial begin
    // asserted with the clock stopped and every register unknown
    #2.0 rst_n = 1'b0;
    #1.0 check;

    run_clock = 1'b1;
    wait_until(3.7);
    rst_n = 1'b1;

    for (int sample = 0; sample < 4; sample++) begin
      wait_until(5.5 + 32 * sample + 6.0);
      dec = sample % 2 == 0;
      wait_until(5.5 + 32 * sample + 10.0);
      dec = 1'bx;
    end
    wait_until(5.5 + 32 * 4 + 2.0);

    $display("%0d checks of %0d outputs", checks, OUTPUTS);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (unknown != '0)
      $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
