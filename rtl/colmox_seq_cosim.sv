// d_cosim view of colmox_seq. It has one input vector and one output vector because vlnggen
// reorders ports. d_cosim takes a vector MSB first, and its Verilator shim reads output bits
// with 32-bit shifts, so the output vector stays within 32 bits and leaves CAL out: after a
// calibration the IDAC code equals CAL, and the sequencer's own bench checks CAL.
module colmox_seq_cosim (
  input  logic [15:0] in_vec,
  output logic [25:0] out_vec
);

  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] cal;
  /* verilator lint_on UNUSEDSIGNAL */

  colmox_seq seq (
    .clk    (in_vec[15]),
    .rst_n  (in_vec[14]),
    .pd     (in_vec[13]),
    .start  (in_vec[12]),
    .mode   (in_vec[11:10]),
    .len    (in_vec[9]),
    .icode  (in_vec[8:1]),
    .bit_in (in_vec[0]),
    .boost  (out_vec[25]),
    .fb_src (out_vec[24]),
    .fb_en  (out_vec[23]),
    .rst_int(out_vec[22]),
    .idac   (out_vec[21:14]),
    .done   (out_vec[13]),
    .count  (out_vec[12:0]),
    .cal    (cal)
  );

endmodule
