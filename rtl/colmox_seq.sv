// Sequencer of the colmox readout channel.
// BOOST is high in power-down, where the bias cell gates it off with PDB, so the gate line's boost
// starts as PD falls and ends a few cycles into the hold. The hold keeps the integrator in reset
// and latches any START edge that arrives meanwhile, applying that measurement's first IDAC code
// at once. A measurement then runs a binary search of the IDAC code (MSB first, one
// integrate-and-compare step per bit), an incremental conversion that counts the comparator's
// ones, or both, as MODE asks. A search step that sees INT above VREF once its forced cycles are
// over has rejected its bit and ends there. The state moves on CLK rising edges, so every count
// below is in rising edges; the analog controls follow on the falling edge.
module colmox_seq #(
  parameter int HOLD_CYCLES  = 7,
  parameter int BOOST_CYCLES = 2,
  parameter int STEP_CYCLES  = 43,
  parameter int STEP_RESET   = 3,
  parameter int FORCE_CYCLES = 1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        start,
  input  logic [1:0]  mode,
  input  logic        len,
  input  logic [7:0]  icode,
  input  logic        bit_in,
  output logic        done,
  output logic [12:0] count,
  output logic [7:0]  cal,
  output logic [7:0]  idac,
  output logic        rst_int,
  output logic        fb_en,
  output logic        fb_src,
  output logic        boost
);

  localparam logic [1:0] MODE_CONVERT = 2'd1;
  localparam logic [1:0] MODE_CAL_ONLY = 2'd2;

  typedef enum logic [1:0] {HOLD, IDLE, CAL, CONV} state_t;

  state_t      state;
  logic        pd_meta, pd_sync;
  logic        start_meta, start_sync, start_prev;
  logic        pending;
  logic [3:0]  hold_count;
  logic [12:0] cycle;
  logic [3:0]  step;
  logic        rejected;
  logic [1:0]  mode_q;
  logic        len_q;
  logic [7:0]  code;
  logic [12:0] ones;
  logic        rst_d, fb_en_d, fb_src_d;

  wire start_edge = start_sync & ~start_prev;
  wire hold_ends  = (state == HOLD) && (hold_count == 4'(HOLD_CYCLES - 1));
  wire begin_measurement = (pending || start_edge) && (hold_ends || state == IDLE);
  wire [12:0] last_cycle = len_q ? 13'd4098 : 13'd258;

  // A conversion starts at ICODE, a search at its first trial code
  wire       converts   = (mode == MODE_CONVERT || mode == 2'd3);
  wire [7:0] first_code = converts ? icode : 8'h80;

  // Search bookkeeping
  wire [7:0] tried = 8'h80 >> (step - 4'd1);
  wire [7:0] kept  = (bit_in && !rejected) ? code : (code & ~tried);

  wire [7:0] next  = 8'h80 >> step;

  // The first strobe after the forced cycles reaches bit_in two cycles after they end. Earlier
  // strobes would also see what is left of the previous step on C_int after a weak reset.
  wire judging = (cycle >= 13'(STEP_RESET + FORCE_CYCLES + 2)) && (cycle <= 13'(STEP_CYCLES - 1));

  assign idac = code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= HOLD;
      pd_meta    <= 1'b1;
      pd_sync    <= 1'b1;
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_prev <= 1'b0;
      pending    <= 1'b0;
      hold_count <= '0;
      cycle      <= '0;
      step       <= '0;
      rejected   <= 1'b0;
      mode_q     <= '0;
      len_q      <= 1'b0;
      code       <= '0;
      ones       <= '0;
      done       <= 1'b0;
      count      <= '0;
      cal        <= '0;
      rst_d      <= 1'b1;
      fb_en_d    <= 1'b0;
      fb_src_d   <= 1'b0;
      boost      <= 1'b0;
    end else begin
      pd_meta    <= pd;
      pd_sync    <= pd_meta;
      start_meta <= start;
      start_sync <= start_meta;
      start_prev <= start_sync;

      // A START edge outside a measurement is kept until the hold ends. Its first IDAC code goes
      // out at once, so that the IDAC takes the sensor's current through the hold and the
      // virtual ground is already held when the reset opens.
      if (start_edge && (state == HOLD || state == IDLE)) begin
        pending <= 1'b1;
        done    <= 1'b0;
        code    <= first_code;
      end

      if (pd_sync) begin
        state      <= HOLD;
        hold_count <= '0;
        rst_d      <= 1'b1;
        fb_en_d    <= 1'b0;
        fb_src_d   <= 1'b0;
        boost      <= 1'b1;
      end else begin
        case (state)
          HOLD: begin
            rst_d      <= 1'b1;
            boost      <= (hold_count < 4'(BOOST_CYCLES));
            hold_count <= hold_count + 4'd1;
            if (hold_count == 4'(HOLD_CYCLES - 1)) begin
              state <= IDLE;
              boost <= 1'b0;
            end
          end

          IDLE: begin
            rst_d    <= 1'b1;
            fb_en_d  <= 1'b0;
            fb_src_d <= 1'b0;
          end

          // One step: STEP_RESET reset cycles, then integration with the source forced on for the
          // first FORCE_CYCLES. The decision strobed as the next step begins is read at its cycle 1.
          // One forced cycle in 40 sets the bit's threshold near -50 nA, and the third reset cycle
          // keeps a slow reset's residue from the step before well inside that.
          // INT only rises further under a constant input, so a step that sees INT above VREF
          // after its forced cycles ends at once with its bit rejected. That keeps INT off the
          // rail, where the virtual ground would be lost and the sensor's capacitance charged.
          CAL: begin
            cycle <= cycle + 13'd1;
            if (judging && !bit_in) begin
              rejected <= 1'b1;
              cycle    <= '0;
              step     <= step + 4'd1;
            end
            case (cycle)
              13'd0: rst_d <= 1'b1;
              13'd1: begin
                rejected <= 1'b0;
                if (step == 4'd0) code <= 8'h80;
                else if (step < 4'd8) code <= kept | next;
                else begin
                  code <= kept;
                  cal  <= kept;
                  if (mode_q == MODE_CAL_ONLY) begin
                    done  <= 1'b1;
                    state <= IDLE;
                  end else begin
                    state <= CONV;
                  end
                end
              end
              13'(STEP_RESET): begin
                rst_d    <= 1'b0;
                fb_src_d <= 1'b1;
              end
              13'(STEP_RESET + FORCE_CYCLES): fb_src_d <= 1'b0;
              13'(STEP_CYCLES - 1): begin
                cycle <= '0;
                step  <= step + 4'd1;
              end
              default: ;
            endcase
          end

          // Conversion: the first feedback cycle is a forced source, counted as a zero, so the
          // feedback covers exactly the cycles in which the input is integrated.
          CONV: begin
            cycle <= cycle + 13'd1;
            if (cycle == 13'd0) begin
              rst_d    <= 1'b1;
              fb_en_d  <= 1'b0;
              fb_src_d <= 1'b0;
            end else if (cycle == 13'd2) begin
              rst_d    <= 1'b0;
              fb_src_d <= 1'b1;
              ones     <= '0;
            end else if (cycle == 13'd3) begin
              fb_src_d <= 1'b0;
              fb_en_d  <= 1'b1;
            end else if (cycle == last_cycle) begin
              count   <= ones + 13'(bit_in);
              done    <= 1'b1;
              rst_d   <= 1'b1;
              fb_en_d <= 1'b0;
              state   <= IDLE;
            end else if (cycle > 13'd3) begin
              ones <= ones + 13'(bit_in);
            end
          end

          default: state <= HOLD;
        endcase

        // The hold's last cycles already reset the integrator, so a measurement that was waiting
        // for the hold keeps one reset cycle of its own, and a search sets its first trial code
        // here.
        if (begin_measurement) begin
          pending <= 1'b0;
          done    <= 1'b0;
          mode_q  <= mode;
          len_q   <= len;
          step    <= '0;
          rejected <= 1'b0;
          code   <= first_code;
          if (converts) begin
            cycle <= hold_ends ? 13'd1 : 13'd0;
            state <= CONV;
          end else begin
            cycle <= hold_ends ? 13'(STEP_RESET - 1) : 13'd0;
            state <= CAL;
          end
        end
      end
    end
  end

  // The analog controls follow half a cycle later, on the CLK falling edge, so the reset switch
  // and the feedback move away from the comparator's strobe on the rising edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_int <= 1'b1;
      fb_en   <= 1'b0;
      fb_src  <= 1'b0;
    end else begin
      rst_int <= rst_d;
      fb_en   <= fb_en_d;
      fb_src  <= fb_src_d;
    end
  end

endmodule
