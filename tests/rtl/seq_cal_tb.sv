`timescale 1ns / 1ps
// Calibration search of colmox_seq around a behavioural integrator: the code must match an ideal
// search with the step's threshold, a rejected step must end within a few cycles of INT crossing
// VREF, and INT must never ride above VREF for a whole step. An input below -2 uA lifts INT above
// VREF during the forced cycles already, and the step ends three strobes after they do.
module seq_cal_tb;

  // A slow reset switch (1 us with C_int) leaves part of the previous step on C_int.
  localparam real RESET_DECAY = 0.990050;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, start = 1'b0, bit_in = 1'b0, len = 1'b0;
  logic [1:0] mode = 2'd2;
  logic [7:0] icode = 8'd0;
  `include "seq_bench.svh"
  `include "seq_analog.svh"

  // Strobes that see INT above VREF while the reset is open
  int above_run = 0;
  int longest_above = 0;
  always @(posedge clk) begin
    if (!rst_int && int_v > VREF) above_run++;
    else above_run = 0;
    if (above_run > longest_above) longest_above = above_run;
  end

  function automatic logic [7:0] ideal_code(input real current);
    logic [7:0] code = 8'd0;
    for (int b = 7; b >= 0; b--)
      if (current - (code | (8'd1 << b)) * LSB > threshold) code = code | (8'd1 << b);
    return code;
  endfunction

  task automatic calibrate(input real current);
    realtime began;
    logic [7:0] expected;
    sensor = current;
    longest_above = 0;
    expected = ideal_code(current);
    @(posedge clk) start = 1'b1;
    began = $realtime;
    repeat (4) @(posedge clk);
    start = 1'b0;
    wait (done);
    $display("sensor %0.3f uA: code %0d (ideal %0d) in %0.1f us, INT above VREF for %0d strobes",
             current * 1e6, idac, expected, ($realtime - began) / 1000.0, longest_above);
    check(idac == expected, $sformatf("code %0d for %0.3f uA, ideal %0d", idac, current * 1e6, expected));
    check(cal == expected, "CAL holds the searched code");
    check(longest_above <= 5, $sformatf("INT above VREF for %0d strobes", longest_above));
    check(($realtime - began) / 1000.0 <= 8 * dut.STEP_CYCLES + 10,
          $sformatf("a calibration takes at most 8 steps of %0d cycles", dut.STEP_CYCLES));
    repeat (3) @(posedge clk);
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    pd = 1'b0;
    repeat (20) @(posedge clk);

    // 320 kOhm at 0.5 V, 100 kOhm, 10 kOhm at code 12, full scale, and both sides of a threshold
    calibrate(1.5625e-6);
    calibrate(5.0e-6);
    calibrate(14.4e-6);
    calibrate(25.0e-6);
    calibrate(0.0);
    calibrate(10.0e-6 + threshold + 15e-9);
    calibrate(10.0e-6 + threshold - 15e-9);

    // a step that rails INT high, then one that must keep its bit
    calibrate(6.5e-6);
    calibrate(3.3e-6);

    // a 320 kOhm calibration is mostly rejected steps, so it ends well before 8 whole steps
    begin
      realtime began;
      sensor = 1.5625e-6;
      @(posedge clk) start = 1'b1;
      began = $realtime;
      repeat (4) @(posedge clk);
      start = 1'b0;
      wait (done);
      check(($realtime - began) / 1000.0 < 4 * dut.STEP_CYCLES, "rejected steps end early");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5000000 $display("FAIL time-out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
