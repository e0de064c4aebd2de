`timescale 1ns / 1ps

// Power-down during a ramp: the logic must come back with the amplifier and
// comparator in reset, refuse a start until the wake counter has run, and give
// the next frame a fresh code.
module pd_midframe_tb;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0, start = 1'b0, comp, load = 1'b0;
  logic rs, rs_test, rst, tx, amp_rst_n, az_n, g4, g16, run, hold_n, ramp_rst_n, sck;
  logic ready, done, clip;
  logic [5:0]  trim;
  logic [11:0] code;
  int failures = 0;

  // the clock entry gate: clk and not pd
  logic gclk;
  assign gclk = clk & ~pd;
  always #5 clk = ~clk;

  kumsel_ctrl u_dut (
    .clk_i(gclk), .rst_ni(rst_n), .pd_i(pd), .start_i(start), .comp_i(comp),
    .cfg_load_i(load), .cfg_m_i(2'd0), .cfg_gain_i(2'd0), .cfg_trim_i(6'd32), .cfg_test_i(1'b0),
    .rs_o(rs), .rs_test_o(rs_test), .rst_o(rst), .tx_o(tx), .amp_rst_no(amp_rst_n), .az_no(az_n),
    .g4_o(g4), .g16_o(g16), .ramp_run_o(run), .ramp_hold_no(hold_n), .ramp_rst_no(ramp_rst_n),
    .sck_o(sck), .trim_o(trim), .settle_o(), .ready_o(ready), .done_o(done), .clip_o(clip), .code_o(code)
  );

  `include "ramp_model.svh"

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  initial begin
    #22 rst_n = 1'b1;
    wait (ready);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;

    // power down in the middle of the signal ramp
    wait (signal_half && run);
    repeat (40) @(posedge clk);
    #2 pd = 1'b1;
    #1 check(!amp_rst_n && !az_n, "amp_rst and az asserted at once by pd");
    check(!ready, "wake counter cleared by pd");
    #500 pd = 1'b0;

    // a start right away must be ignored
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (20) @(posedge clk);
    check(!rst && !amp_rst_n && !az_n && !run, "no row started before the wake counter ends");
    check(!done, "no stale result after power-down");

    wait (ready);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(posedge done) #1;
    check($signed(code) == 88 && !clip, $sformatf("fresh frame gives 88, got %0d", $signed(code)));
    $display("%0d passed, %0d failed", 5 - failures, failures);
    $finish;
  end

endmodule
