`timescale 1ns / 1ps
// Unknown outputs of colmox_seq in and after an asynchronous reset, for eight sets of inputs.
module seq_reset_tb;

  localparam int CASES = 8;

  logic clk = 1'b0, rst_n = 1'b1;
  logic sampling = 1'b0;
  int reset_unknowns = 0;
  int samples = 0;

  always #500 clk = ~clk;

  for (genvar i = 0; i < CASES; i++) begin : bench
    logic pd, start, len, bit_in;
    logic [1:0] mode;
    logic [7:0] icode;
    logic done, rst_int, fb_en, fb_src, boost;
    logic [12:0] count;
    logic [7:0] cal, idac;
    int cycle = 0;
    logic [15:0] lfsr = 16'hace1 ^ 16'(i * 7919);

    colmox_seq dut (.*);

    // Cases 0 and 1 stay in power-down, and even cases hold START high from time zero
    assign pd = (i < 2);
    assign mode = 2'(i);
    assign len = (i == 5);
    assign icode = 8'(37 * i + 5);
    assign start = (i % 2 == 0) || (cycle % 600 >= 10 && cycle % 600 < 14);

    // Comparator decisions from a fixed-seed LFSR, on the falling edge
    always @(negedge clk) begin
      cycle++;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end
    assign bit_in = lfsr[0];

    function automatic int unknowns;
      return int'($isunknown(done)) + int'($isunknown(count)) + int'($isunknown(cal))
           + int'($isunknown(idac)) + int'($isunknown(rst_int)) + int'($isunknown(fb_en))
           + int'($isunknown(fb_src)) + int'($isunknown(boost));
    endfunction

    // Every clock edge, and at once when RST_N falls
    always @(clk or negedge rst_n) begin
      #1;
      if (sampling) begin
        samples++;
        if (unknowns() != 0 && reset_unknowns < 20)
          $display("unknown output in case %0d at %0t", i, $time);
        reset_unknowns += unknowns();
      end
    end
  end

  // The first reset comes before the first clock edge, so no register has been loaded yet
  initial begin
    #10 rst_n = 1'b0;
    sampling = 1'b1;
    repeat (5) @(posedge clk);
    #230 rst_n = 1'b1;
    repeat (1500) @(posedge clk);

    // a second reset in the middle of the measurements
    #170 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #310 rst_n = 1'b1;
    repeat (700) @(posedge clk);

    // two samples a cycle, and two reset assertions, for each case
    if (samples < CASES * (2 * 2200 + 2)) $fatal(1, "only %0d samples", samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
