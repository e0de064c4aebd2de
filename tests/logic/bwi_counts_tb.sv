`timescale 1ns / 1ps

// Codes at the edges of the count windows: a ramp model crosses after a set
// number of counts, and the result must be M(Ns - Nr) with clip where the
// crossing falls at count 0 or never comes.
module bwi_counts_tb;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, comp, load = 1'b0;
  logic [1:0] m = 2'd0;
  logic rs, rs_test, rst, tx, amp_rst_n, az_n, g4, g16, run, hold_n, ramp_rst_n, sck;
  logic ready, done, clip;
  logic [5:0]  trim;
  logic [11:0] code;
  int failures = 0, checks = 0;

  always #5 clk = ~clk;

  kumsel_ctrl u_dut (
    .clk_i(clk), .rst_ni(rst_n), .pd_i(1'b0), .start_i(start), .comp_i(comp),
    .cfg_load_i(load), .cfg_m_i(m), .cfg_gain_i(2'd0), .cfg_trim_i(6'd32), .cfg_test_i(1'b0),
    .rs_o(rs), .rs_test_o(rs_test), .rst_o(rst), .tx_o(tx), .amp_rst_no(amp_rst_n), .az_no(az_n),
    .g4_o(g4), .g16_o(g16), .ramp_run_o(run), .ramp_hold_no(hold_n), .ramp_rst_no(ramp_rst_n),
    .sck_o(sck), .trim_o(trim), .settle_o(), .ready_o(ready), .done_o(done), .clip_o(clip), .code_o(code)
  );

  `include "ramp_model.svh"

  task automatic frame(input int m_code, input int nr, input int ns, input int want, input logic want_clip);
    reset_at = nr;
    signal_at = ns;
    @(negedge clk) begin m = 2'(m_code); load = 1'b1; end
    @(negedge clk) load = 1'b0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge done) #1;
    checks++;
    if ($signed(code) != want || clip != want_clip) begin
      failures++;
      $display("FAIL M=%0d Nr=%0d Ns=%0d: code %0d clip %0d, expected %0d clip %0d",
               1 << m_code, nr, ns, $signed(code), clip, want, want_clip);
    end
  endtask

  initial begin
    #22 rst_n = 1'b1;
    wait (ready);
    frame(0, 12, 100, 88, 1'b0);
    frame(1, 12, 100, 176, 1'b0);
    frame(2, 12, 140, 512, 1'b0);
    frame(0, 1, 254, 253, 1'b0);
    frame(0, 1, 255, 254, 1'b0);
    frame(2, 1, 255, 1016, 1'b0);
    frame(0, 0, 100, 100, 1'b1);      // reset crossing at count 0
    frame(0, 12, 0, -12, 1'b1);       // signal crossing at count 0
    frame(2, 0, 256, 1024, 1'b1);     // no signal crossing: full window, clipped
    frame(0, 12, 12, 0, 1'b0);
    frame(0, 12, 999, 244, 1'b1);    // no signal crossing after a good reset crossing
    frame(2, 12, 999, 976, 1'b1);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
