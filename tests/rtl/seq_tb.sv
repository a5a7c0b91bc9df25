`timescale 1ns / 1ps
// Self-checking bench of colmox_seq around a behavioural integrator, comparator, IDAC and sensor.
module seq_tb;

  // The reset empties C_int (0.2 us with it) within its two cycles, so the search follows the
  // threshold rule at every step. seq_cal_tb covers a slow reset and what it leaves on C_int.
  localparam real RESET_DECAY = 0.951229;

  logic clk = 1'b0, rst_n = 1'b1, pd = 1'b1, start = 1'b0, bit_in = 1'b0, len = 1'b0;
  logic [1:0] mode = 2'd0;
  logic [7:0] icode = 8'd0;
  `include "seq_bench.svh"
  `include "seq_analog.svh"

  // Monitors
  int feedback_cycles = 0;
  int feedback_in_reset = 0;
  int boost_cycles = 0;
  int done_rises = 0;
  logic [7:0] code_low = 8'hff, code_high = 8'h00;

  always @(posedge clk) begin
    if (fb_en) begin
      feedback_cycles++;
      if (idac < code_low) code_low = idac;
      if (idac > code_high) code_high = idac;
    end
    if (rst_int && (fb_en || fb_src)) feedback_in_reset++;
  end

  always @(negedge clk) if (boost) boost_cycles++;
  always @(posedge done) done_rises++;

  function automatic logic [7:0] ideal_code(input real current);
    logic [7:0] code = 8'd0;
    for (int b = 7; b >= 0; b--)
      if (current - (code | (8'd1 << b)) * LSB > threshold) code = code | (8'd1 << b);
    return code;
  endfunction

  function automatic real ideal_count(input logic long, input real current);
    return (long ? 4096.0 : 256.0) * (current + FEEDBACK) / (2.0 * FEEDBACK);
  endfunction

  function automatic bit near(input logic [12:0] value, input real expected);
    return value >= expected - 1.0 && value <= expected + 1.0;
  endfunction

  // START on a falling edge. It reaches the state machine on the third rising edge, and DONE must
  // clear there whatever the state.
  task automatic raise_start;
    @(negedge clk) start = 1'b1;
    repeat (3) @(posedge clk);
    #1 check(!done, "START clears DONE");
    @(negedge clk) start = 1'b0;
  endtask

  task automatic measure(input logic [1:0] how, input logic long, input logic [7:0] code,
                         input real current, output int cycles);
    mode = how;
    len = long;
    icode = code;
    sensor = current;
    feedback_cycles = 0;
    code_low = 8'hff;
    code_high = 8'h00;
    done_rises = 0;
    raise_start;
    cycles = 4;
    while (!done && cycles < 5000) begin
      @(posedge clk) #1;
      cycles++;
    end
    check(done, $sformatf("measurement in MODE %0d ends within 5000 cycles", how));
    check(done_rises == 1, $sformatf("DONE rose %0d times in one measurement", done_rises));
  endtask

  // MODE 1 and 3: the count of a conversion at ICODE, CAL left as it was
  task automatic convert(input logic [1:0] how, input logic long, input logic [7:0] code,
                         input real current);
    logic [7:0] cal_before;
    int length;
    int taken;
    real expected;
    cal_before = cal;
    length = long ? 4096 : 256;
    expected = ideal_count(long, current - code * LSB);
    measure(how, long, code, current, taken);
    $display("MODE %0d, %0d cycles, I_in %0.3f uA: count %0d (ideal %0.2f) in %0d cycles",
             how, length, (current - code * LSB) * 1e6, count, expected, taken);
    check(near(count, expected), $sformatf("count %0d for %0.3f uA in %0d cycles, ideal %0.2f",
                                           count, (current - code * LSB) * 1e6, length, expected));
    check(code_low == code && code_high == code,
          $sformatf("IDAC code between %0d and %0d in the conversion, ICODE %0d",
                    code_low, code_high, code));
    check(feedback_cycles == length - 1,
          $sformatf("%0d cycles of comparator feedback in a %0d-cycle conversion",
                    feedback_cycles, length));
    check(cal == cal_before, "CAL kept through a conversion at ICODE");
    check(taken >= length + 2 && taken <= length + 8, $sformatf("conversion took %0d cycles", taken));
  endtask

  // MODE 0 and 2: the searched code, then the count of what the IDAC leaves in MODE 0
  task automatic calibrate(input logic [1:0] how, input logic long, input real current);
    logic [7:0] expected_code;
    logic [12:0] count_before;
    int length;
    int taken;
    real expected;
    expected_code = ideal_code(current);
    count_before = count;
    length = long ? 4096 : 256;
    expected = ideal_count(long, current - expected_code * LSB);

    // ICODE 90 is no expected code, so a search that read it would show
    measure(how, long, 8'h5a, current, taken);
    $display("MODE %0d, sensor %0.3f uA: CAL %0d (ideal %0d), count %0d in %0d cycles",
             how, current * 1e6, cal, expected_code, count, taken);
    check(cal == expected_code,
          $sformatf("CAL %0d for %0.3f uA, ideal %0d", cal, current * 1e6, expected_code));
    check(idac == expected_code,
          $sformatf("IDAC code %0d after the search, ideal %0d", idac, expected_code));

    if (how == 2'd2) begin
      check(count == count_before, "COUNT kept through a calibration alone");
      check(feedback_cycles == 0, "no comparator feedback in a calibration alone");
      check(taken <= 8 * dut.STEP_CYCLES + 8, $sformatf("calibration took %0d cycles", taken));
    end else begin
      check(near(count, expected), $sformatf("count %0d after calibration at %0.3f uA, ideal %0.2f",
                                             count, current * 1e6, expected));
      check(code_low == expected_code && code_high == expected_code,
            $sformatf("IDAC code between %0d and %0d in the conversion, CAL %0d",
                      code_low, code_high, expected_code));
      check(feedback_cycles == length - 1,
            $sformatf("%0d cycles of comparator feedback in a %0d-cycle conversion",
                      feedback_cycles, length));
      check(taken <= 8 * dut.STEP_CYCLES + length + 8,
            $sformatf("calibration and conversion took %0d cycles", taken));
    end
  endtask

  // PD must reach this within 3.5 cycles: integrator in reset, feedback off, BOOST armed (the bias
  // cell gates it with PDB)
  function automatic bit safe;
    return rst_int === 1'b1 && fb_en === 1'b0 && fb_src === 1'b0 && boost === 1'b1;
  endfunction

  task automatic power_down(input string where);
    int unsafe = 0;
    pd = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) #1;
    check(safe(), $sformatf("analog controls safe after PD %s", where));
    repeat (30) begin
      @(negedge clk) #1;
      if (!safe()) unsafe++;
    end
    check(unsafe == 0,
          $sformatf("analog controls left their safe state %0d times in power-down %s", unsafe, where));
    check(!done, $sformatf("DONE low after PD %s", where));
  endtask

  // PD falls 200 ns after a rising edge. Returns the time to the reset's opening, or -1 when the
  // reset stays closed for 40 cycles.
  task automatic wake(output real release_us);
    realtime fall;
    release_us = -1.0;
    @(posedge clk) #200;
    boost_cycles = 0;
    pd = 1'b0;
    fall = $realtime;
    repeat (40) begin
      @(negedge clk) #1;
      if (!rst_int && release_us < 0) release_us = ($realtime - fall - 1) / 1000.0;
    end
  endtask

  task automatic check_reset_values(input string where);
    check(done === 1'b0, $sformatf("DONE low %s", where));
    check(count === 13'd0, $sformatf("COUNT zero %s", where));
    check(cal === 8'd0, $sformatf("CAL zero %s", where));
    check(idac === 8'd0, $sformatf("IDAC code zero %s", where));
    check(rst_int === 1'b1, $sformatf("integrator reset %s", where));
    check(fb_en === 1'b0, $sformatf("FB_EN low %s", where));
    check(fb_src === 1'b0, $sformatf("FB_SRC low %s", where));
    check(boost === 1'b0, $sformatf("BOOST low %s", where));
  endtask

  // RST_N is asserted away from both clock edges and held for three cycles. The reset leaves the
  // synchroniser at PD high, so the wake-up hold runs again after it.
  task automatic reset_during(input string where);
    rst_n = 1'b0;
    #1 check_reset_values($sformatf("at once on reset %s", where));
    repeat (3) @(posedge clk);
    #1 check_reset_values($sformatf("through reset %s", where));
    @(negedge clk) #100 rst_n = 1'b1;
    boost_cycles = 0;
    repeat (40) @(negedge clk);
    // BOOST is armed through the synchroniser's two edges after the reset, then the hold's own
    check(boost_cycles == dut.BOOST_CYCLES + 2,
          $sformatf("BOOST high %0d cycles after reset %s", boost_cycles, where));
    check(rst_int && !done, $sformatf("no measurement without START after reset %s", where));
  endtask

  real release_us;
  realtime fall;

  initial begin
    #10 rst_n = 1'b0;
    #1 check_reset_values("in the first reset");
    #300 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // wake-up without START
    wake(release_us);
    check(boost_cycles == dut.BOOST_CYCLES + 3,
          $sformatf("BOOST high %0d cycles after PD falls", boost_cycles));
    check(release_us < 0, "the reset stays closed without START");
    check(!done, "DONE low after the wake-up");

    // search against the ideal code: extremes, both sides of three code boundaries, spread between
    calibrate(2'd2, 1'b0, 0.0);
    calibrate(2'd2, 1'b0, -0.5e-6);
    calibrate(2'd2, 1'b0, 3.3e-6);
    calibrate(2'd2, 1'b0, 7.77e-6);
    calibrate(2'd2, 1'b0, 12.8e-6 + threshold + 12e-9);
    calibrate(2'd2, 1'b0, 12.8e-6 + threshold - 12e-9);
    calibrate(2'd2, 1'b0, 9.6e-6 + threshold + 12e-9);
    calibrate(2'd2, 1'b0, 9.6e-6 + threshold - 12e-9);
    calibrate(2'd2, 1'b0, 10.0e-6 + threshold + 12e-9);
    calibrate(2'd2, 1'b0, 10.0e-6 + threshold - 12e-9);
    calibrate(2'd2, 1'b0, 19.05e-6);
    calibrate(2'd2, 1'b0, 25.5e-6);
    calibrate(2'd2, 1'b0, 30.0e-6);

    // conversions at ICODE, both lengths and both signs of I_in
    convert(2'd1, 1'b0, 8'd0, 1.0e-6);
    convert(2'd1, 1'b0, 8'd20, 1.0e-6);
    convert(2'd1, 1'b0, 8'd100, 8.7e-6);
    convert(2'd1, 1'b0, 8'd255, 26.0e-6);
    convert(2'd1, 1'b0, 8'd37, 5.21e-6);
    convert(2'd1, 1'b1, 8'd146, 15.6e-6);
    convert(2'd1, 1'b1, 8'd12, 0.47e-6);

    // MODE 3 behaves as MODE 1
    convert(2'd3, 1'b0, 8'd64, 6.0e-6);
    convert(2'd3, 1'b1, 8'd200, 20.3e-6);

    // MODE 0 at both lengths
    calibrate(2'd0, 1'b0, 14.4e-6);
    calibrate(2'd0, 1'b1, 1.5625e-6);
    calibrate(2'd0, 1'b0, 25.45e-6);

    // MODE 2 with a count standing
    calibrate(2'd2, 1'b0, 6.06e-6);

    // ICODE, MODE and LEN are taken at START
    begin
      mode = 2'd1;
      len = 1'b0;
      icode = 8'd50;
      sensor = 5.5e-6;
      feedback_cycles = 0;
      code_low = 8'hff;
      code_high = 8'h00;
      raise_start;
      repeat (50) @(posedge clk);
      icode = 8'd80;
      mode = 2'd2;
      len = 1'b1;
      wait (done);
      #1 check(near(count, ideal_count(1'b0, 0.5e-6)),
               $sformatf("count %0d with inputs moved in the conversion", count));
      check(feedback_cycles == 255, "the conversion kept its length with LEN moved");
      check(code_low == 8'd50 && code_high == 8'd50, "the IDAC code kept with ICODE moved");
    end

    // PD in a calibration (fourth step, during its forced cycles), then a calibration
    mode = 2'd0;
    len = 1'b0;
    sensor = 9.03e-6;
    raise_start;
    repeat (4) @(posedge fb_src);
    #200 power_down("in a calibration");
    wake(release_us);
    check(release_us < 0, "no measurement resumes after PD");
    calibrate(2'd0, 1'b0, 9.03e-6);

    // PD in a conversion, then a conversion
    mode = 2'd1;
    len = 1'b1;
    icode = 8'd90;
    sensor = 8.2e-6;
    raise_start;
    wait (fb_en);
    repeat (700) @(posedge clk);
    #300 power_down("in a conversion");
    wake(release_us);
    check(release_us < 0, "no measurement resumes after PD");
    convert(2'd1, 1'b1, 8'd90, 8.2e-6);

    // START in power-down, DONE high before; the measurement begins at the hold's end
    pd = 1'b1;
    repeat (20) @(posedge clk);
    mode = 2'd1;
    len = 1'b0;
    icode = 8'd30;
    sensor = 2.05e-6;
    done_rises = 0;
    raise_start;
    repeat (30) @(posedge clk);
    check(safe() && !done, "START in power-down starts nothing until PD falls");
    wake(release_us);
    $display("START in power-down: reset open %0.3f us after PD falls", release_us);
    check(release_us >= dut.HOLD_CYCLES + 3.5 && release_us <= dut.HOLD_CYCLES + 4.5,
          $sformatf("reset open %0.3f us after PD falls", release_us));
    wait (done);
    #1 check(near(count, ideal_count(1'b0, -0.95e-6)),
             $sformatf("count %0d after START in power-down", count));
    check(done_rises == 1, "one measurement for START in power-down");

    // START 3 us into the hold, DONE high before
    pd = 1'b1;
    repeat (20) @(posedge clk);
    mode = 2'd0;
    len = 1'b0;
    sensor = 16.66e-6;
    done_rises = 0;
    @(posedge clk) #200 pd = 1'b0;
    fall = $realtime;
    repeat (3) @(posedge clk);
    #1 check(rst_int && dut.state == dut.HOLD, "START arrives in the hold");
    raise_start;
    @(negedge rst_int) release_us = ($realtime - fall) / 1000.0;
    $display("START in the hold: reset open %0.3f us after PD falls", release_us);
    check(release_us >= dut.HOLD_CYCLES + 3.5 && release_us <= dut.HOLD_CYCLES + 4.5,
          $sformatf("reset open %0.3f us after PD falls", release_us));
    wait (done);
    #1 check(cal == ideal_code(16.66e-6), $sformatf("CAL %0d after START in the hold", cal));
    check(near(count, ideal_count(1'b0, 16.66e-6 - ideal_code(16.66e-6) * LSB)),
          $sformatf("count %0d after START in the hold", count));
    check(done_rises == 1, "one measurement for START in the hold");

    // RST_N with DONE high, COUNT and CAL set
    repeat (5) @(posedge clk);
    check(done && count != 0 && cal != 0, "DONE, COUNT and CAL set before the reset");
    #137 reset_during("with DONE high");
    calibrate(2'd0, 1'b0, 4.44e-6);

    // RST_N in the hold, with BOOST high and a START kept
    pd = 1'b1;
    repeat (20) @(posedge clk);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (5) @(posedge clk);
    pd = 1'b0;
    repeat (3) @(posedge clk);
    #311 check(boost && dut.state == dut.HOLD, "BOOST high in the hold before the reset");
    reset_during("in the hold");
    convert(2'd1, 1'b0, 8'd111, 10.0e-6);

    // RST_N in a calibration, while the source is forced
    mode = 2'd2;
    sensor = 21.21e-6;
    raise_start;
    repeat (3) @(posedge fb_src);
    #420;
    check(fb_src && idac != 0, "FB_SRC high and an IDAC code set before the reset");
    reset_during("in a calibration");
    calibrate(2'd2, 1'b0, 21.21e-6);

    // RST_N in a conversion, with the feedback running
    mode = 2'd0;
    len = 1'b1;
    sensor = 11.9e-6;
    raise_start;
    wait (fb_en);
    repeat (2000) @(posedge clk);
    #73;
    check(fb_en && idac != 0, "FB_EN high and an IDAC code set before the reset");
    reset_during("in a conversion");
    calibrate(2'd0, 1'b1, 11.9e-6);

    check(feedback_in_reset == 0,
          $sformatf("feedback on with the integrator in reset at %0d strobes", feedback_in_reset));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #80_000_000 $display("FAIL time-out");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
