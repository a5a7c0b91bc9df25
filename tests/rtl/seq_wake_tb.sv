`timescale 1ns / 1ps
// Wake-up and START handling of colmox_seq: the integrator reset must open within 18 us of PD
// falling, whatever the phase of PD against CLK, and a START edge during the hold must be kept,
// clear DONE at once and begin its measurement when the hold ends.
module seq_wake_tb;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, start = 1'b0, bit_in = 1'b1, len = 1'b0;
  logic [1:0] mode = 2'd1;
  logic [7:0] icode = 8'd150;
  `include "seq_bench.svh"

  // START is raised in power-down and PD falls at an offset (ns) after a rising edge; rst_int
  // falls on the CLK edge that opens the reset switch.
  task automatic wake(input int offset, output real release_us);
    realtime fall_time;
    pd = 1'b1;
    start = 1'b0;
    repeat (2) @(posedge clk);
    start = 1'b1;
    repeat (2) @(posedge clk);
    #(offset);
    pd = 1'b0;
    fall_time = $realtime;
    @(negedge rst_int);
    release_us = ($realtime - fall_time) / 1000.0;
  endtask

  real release_us;
  realtime fall;

  initial begin
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // a measurement with DONE left high, then START 10 us after PD falls
    start = 1'b1;
    pd = 1'b0;
    wait (done);
    start = 1'b0;
    repeat (3) @(posedge clk);
    check(done, "DONE high after the first measurement");

    pd = 1'b1;
    repeat (3) @(posedge clk);
    #200 pd = 1'b0;
    fall = $realtime;
    #10000 start = 1'b1;
    repeat (3) @(posedge clk);
    #1 check(!done, "DONE cleared by a START edge during the hold");
    check(dut.state == dut.HOLD, "the START edge arrived during the hold");
    @(negedge rst_int);
    check($realtime - fall <= 18000, "measurement begins when the hold ends");
    wait (done);
    check(count == 13'd255, "conversion after a held START counts");

    // reset release against the PD phase
    for (int offset = 1; offset < 1000; offset += 111) begin
      wake(offset, release_us);
      $display("PD %0d ns after a CLK edge: reset open %0.3f us after PD", offset, release_us);
      check(release_us <= 18.0, $sformatf("reset open %0.2f us after PD (offset %0d ns)", release_us, offset));
      wait (done);
      repeat (3) @(posedge clk);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
