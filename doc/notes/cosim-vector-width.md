# Sequencer outputs lost above bit 31 in d_cosim

**Failed.** The first d_cosim view of the sequencer had one 45-bit output vector (analog controls,
DONE, COUNT and CAL). The bits above 31 came out wrong or stuck. A second try with two libraries,
one per half of the outputs, stopped ngspice as soon as the second library loaded.

**Cause.** The Verilator shim that `vlnggen` compiles reads each output bit as
`value & (1 << i)` with a 32-bit `int`, so bits 32 and up alias bits 0 and up. Two
Verilator libraries in one ngspice run export the same symbols, and the second one's instance
crashes.

**Fix.** One library with one 26-bit output vector: BOOST, FB_SRC, FB_EN, RST_INT, the 8-bit IDAC
code, DONE and COUNT. The thermometer decoding of the IDAC code moved into kit cells on VDDA
(`colmox_idac_decode`), which also makes the eight code lines the only IDAC lines that cross from
the logic. CAL stays a port of the RTL and is left out of the d_cosim view: after a calibration
the IDAC code equals CAL, which is what the benches read. d_cosim also takes a vector's bits MSB
first, which the harness's node lists follow.
