`timescale 1ns / 1ps
// Wake-up and START handling of colmox_seq: the integrator reset must open within 18 us of PD
// falling, whatever the phase of PD against CLK, and a START edge in power-down or during the hold
// must be kept, clear DONE at once, put its first IDAC code out within three rising edges and begin
// its measurement when the hold ends.
module seq_wake_tb;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, start = 1'b0, bit_in = 1'b1, len = 1'b0;
  logic [1:0] mode = 2'd1;
  logic [7:0] icode = 8'd150;
  `include "seq_bench.svh"

  // PD falls at a rising edge plus the offset; two synchroniser edges, the hold, one reset cycle
  // of the measurement's own, then the reset opens on a falling edge.
  real earliest_us, latest_us;
  initial begin
    earliest_us = dut.HOLD_CYCLES + 3.5;
    latest_us = dut.HOLD_CYCLES + 4.5;
  end

  function automatic logic [7:0] first_code(input logic [1:0] how);
    return (how == 2'd1 || how == 2'd3) ? icode : 8'h80;
  endfunction

  // START raised on a falling edge must put the measurement's first code on the IDAC lines by the
  // third rising edge, and keep it there until the reset opens.
  task automatic start_and_check_code(input string where);
    @(negedge clk) start = 1'b1;
    repeat (3) @(posedge clk);
    #1 check(!done, $sformatf("DONE cleared by START %s", where));
    check(idac == first_code(mode),
          $sformatf("IDAC code %0d three edges after START %s in mode %0d", idac, where, mode));
  endtask

  int code_moves;
  logic [7:0] code_seen;
  always @(idac) if (rst_int && !pd && dut.state == dut.HOLD && start) code_moves++;

  // START in power-down, then PD falls at an offset (ns) after a rising edge; rst_int falls on the
  // CLK edge that opens the reset switch.
  task automatic wake(input int offset, output real release_us);
    realtime fall_time;
    pd = 1'b1;
    start = 1'b0;
    repeat (2) @(posedge clk);
    start_and_check_code("in power-down");
    code_seen = idac;
    code_moves = 0;
    @(posedge clk) #(offset);
    pd = 1'b0;
    fall_time = $realtime;
    @(negedge rst_int);
    release_us = ($realtime - fall_time) / 1000.0;
    check(code_moves == 0 && idac == code_seen,
          $sformatf("IDAC code held from power-down to the reset's opening in mode %0d", mode));
  endtask

  real release_us;
  realtime fall;
  int offset;

  initial begin
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // a measurement with DONE left high, then START during the hold, in every mode
    start = 1'b1;
    pd = 1'b0;
    wait (done);
    start = 1'b0;
    repeat (3) @(posedge clk);
    check(done, "DONE high after the first measurement");

    for (int how = 0; how < 4; how++) begin
      mode = 2'(how);
      icode = 8'd150 + 8'(how);
      pd = 1'b1;
      start = 1'b0;
      repeat (3) @(posedge clk);
      #200 pd = 1'b0;
      fall = $realtime;
      repeat (3) @(posedge clk);
      start_and_check_code("during the hold");
      check(dut.state == dut.HOLD, $sformatf("the START edge arrived during the hold in mode %0d", how));
      @(negedge rst_int);
      check($realtime - fall <= latest_us * 1000.0,
            $sformatf("measurement in mode %0d begins when the hold ends", how));
      wait (done);
      check(how != 1 || count == 13'd255, "conversion after a held START counts");
      check(how != 2 || cal == 8'd255, "calibration after a held START keeps every bit");
      start = 1'b0;
      repeat (3) @(posedge clk);
    end

    // reset release against the PD phase, START in power-down, modes in turn
    for (int phase = 0; phase < 9; phase++) begin
      offset = 1 + 111 * phase;
      mode = 2'(phase % 4);
      icode = 8'd100 + 8'(phase);
      wake(offset, release_us);
      $display("PD %0d ns after a CLK edge, mode %0d: reset open %0.3f us after PD",
               offset, mode, release_us);
      check(release_us <= 18.0,
            $sformatf("reset open %0.2f us after PD (offset %0d ns)", release_us, offset));
      check(release_us >= earliest_us - 0.001 && release_us <= latest_us + 0.001,
            $sformatf("reset open %0.3f us after PD, outside the hold's %0.1f to %0.1f us",
                      release_us, earliest_us, latest_us));
      wait (done);
      repeat (3) @(posedge clk);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #40_000_000 $display("FAIL time-out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
