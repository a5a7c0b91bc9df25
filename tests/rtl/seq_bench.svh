// Outputs, the sequencer under test, a 1 MHz clock and the check counters, shared by the
// sequencer's Icarus benches; each bench declares the inputs first.
  logic done, rst_int, fb_en, fb_src, boost;
  logic [12:0] count;
  logic [7:0] cal, idac;
  int failures = 0;
  int checks = 0;

  colmox_seq dut (.*);

  always #500 clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask
