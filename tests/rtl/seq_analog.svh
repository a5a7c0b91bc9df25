// Behavioural analog part for the sequencer's Icarus benches: integrator, comparator, IDAC and
// sensor current. Each bench sets RESET_DECAY, the share of INT - VREF that a 10 ns step of the
// reset leaves, before it includes this.
  localparam real VREF = 0.9;
  localparam real CINT = 20e-12;
  localparam real FEEDBACK = 2e-6;
  localparam real LSB = 100e-9;

  // A search step keeps its bit while the input is above this: the forced source's charge spread
  // over the input's time from the reset's opening to the step's last strobe, half a cycle after
  // the step's reset cycles. The sequencer's parameters are read at run time, since a constant
  // can't name them.
  real threshold;
  initial threshold = -FEEDBACK * dut.FORCE_CYCLES / (dut.STEP_CYCLES - dut.STEP_RESET - 0.5);

  // Integrator: INT falls while the input and the feedback source charge into SNS_BOT
  real sensor = 0.0;
  real int_v = VREF;
  real feedback;
  real input_current;
  always #10 begin
    input_current = sensor - idac * LSB;
    if (fb_src) feedback = FEEDBACK;
    else if (fb_en) feedback = bit_in ? -FEEDBACK : FEEDBACK;
    else feedback = 0.0;
    if (rst_int) int_v = VREF + (int_v - VREF) * RESET_DECAY;
    else int_v = int_v - (input_current + feedback) * 10e-9 / CINT;
    if (int_v > 1.6) int_v = 1.6;
    if (int_v < 0.2) int_v = 0.2;
  end

  // Comparator strobed on the rising edge, retimed on the falling edge
  logic decision = 1'b0;
  always @(posedge clk) decision <= (int_v < VREF);
  always @(negedge clk) bit_in <= decision;
