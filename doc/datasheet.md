# colmox datasheet

colmox reads one metal-oxide gas sensor for a handheld breath analyser, in SKY130 on 1.8 V
devices. A 5-bit VDAC puts 0 to 0.5 V across the sensor, a calibrated 8-bit IDAC sinks the
sensor's baseline current at the integrator's 0.9 V virtual ground, and a first-order incremental
current-mode delta-sigma converter counts the gas-induced remainder. The full scale is plus or
minus 2 uA, and a count is 15.6 nA in a 256-cycle conversion and 0.98 nA in a 4096-cycle one at
1 MHz. A SystemVerilog sequencer runs the IDAC's binary calibration search and then the count.

Every figure here comes from simulation. Nothing has been measured on silicon, and the IDAC unit
array is the only block drawn; the other blocks are schematics with junction areas and estimated
wire loads.

```
 VREF ─┬──────────────────────┬────────────────────────────────┐
       │  vdac_string         │            C_int 20 pF         │
VCODE ─┤  + vdac_buffer ── SNS_TOP ─[sensor]─ SNS_BOT ─┬─┤├─┬── INT ─► comparator ─► retime ─► BIT ─► seq
       │                                        │      └ ota ┘ (+ in VREF)  phi1 CLK↑     phi2 CLK↓    │
       │                          IDAC sinks I_idac    fbdac ±2 uA ◄──────────────────────────────────┘
IBIAS ─► idac_array reference ─► bias copies for fbdac, ota, vdac_buffer
```

## Ports

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, same range |
| VREF | input | 0.9 V, gates only |
| IBIAS | input | 1 uA sunk by the macro; every bias copies it |
| PD | input | power-down, active high; every bias off and CLK stopped inside |
| CLK | input | 1 MHz |
| RST_N | input | sequencer reset, active low, asynchronous |
| VCODE[4:0] | input | VDAC code |
| START | input | starts one measurement on a rising edge |
| MODE[1:0] | input | 0 calibrate then convert, 1 convert with ICODE, 2 calibrate only, 3 as 1 |
| LEN | input | 0 for 256 cycles, 1 for 4096 |
| ICODE[7:0] | input | IDAC code in mode 1; 0 turns the IDAC off |
| SNS_TOP | output | sensor top node, 0.9 to 1.4 V |
| SNS_BOT | inout | sensor low end, virtual ground at VREF |
| DONE | output | high from the end of a measurement to the next START |
| COUNT[12:0] | output | ones count |
| CAL[7:0] | output | calibrated IDAC code |

## Operation

The host picks the VDAC code as the highest one whose baseline current stays at or below 15 uA,
then releases PD. The sequencer raises BOOST for 4 cycles to speed the IDAC gate line's slew and
holds the integrator in reset for 13 cycles once PD is synchronised. A START edge that arrives in
power-down or during this hold is kept, clears DONE at once, and its measurement starts as the
hold ends, so the reset opens at most 18 us after PD falls.

In mode 0 a measurement calibrates and then converts. The calibration is a binary search, MSB
first. Each step resets the integrator for 2 cycles and integrates for 54, the first 2 of them
with the feedback DAC forced to source 2 uA, and keeps its bit while the comparator still sees INT
below VREF, that is while the input current is above about -74 nA. A step that sees INT above
VREF after its forced cycles ends at once. The calibrated code appears on CAL and drives the IDAC
for the conversion. A calibration takes at most 448 cycles.

A conversion resets the integrator for 2 cycles and runs N = 256 or 4096 feedback cycles. The
first is a forced source, counted as a zero, and the rest follow the comparator, which strobes on
each CLK rise; the decision is retimed on the CLK fall and steers the feedback DAC for the next
cycle. COUNT holds the ones, so that

    I_in = I_sensor - I_idac = 4 uA x COUNT / N - 2 uA.

For example, with the IDAC at code 150 (15.0 uA) and a 10 kOhm sensor at VDAC code 12 (1.046 V,
14.63 uA), I_in is -0.38 uA and a 256-cycle conversion counts 104. A readout works in the units of
the two DACs, which copy the same bias: the baseline current is CAL x 100 nA plus the first
conversion's I_in, and a gas step moves the conductance by the change of I_in over SNS_TOP less
VREF.

Mode 1 converts with ICODE on the IDAC, and mode 2 calibrates only. Raising PD during a
measurement stops it and parks the analog controls; a new START is needed once PD falls again.
RST_N clears every output at once. START is taken on a rising edge after its two-flop
synchroniser, so a START that is already high when RST_N rises counts as an edge and starts a
measurement.

## Results

The table lists every row at every corner, with the view that gives its figure. Rows from the
model use block simulations at the same corner in the same run: the feedback DAC's currents, the
amplifier's gain and gm, the comparator's offset, the IDAC's segment currents, the VDAC's levels,
the leakage at SNS_BOT, the parts of SNS_TOP and of the IDAC current that follow the decision,
and the noise density from .noise. Rows marked stretch are printed and gate nothing.

<!-- results: written by doc/table.py -->
<!-- end of results -->

## Curves

## Limits of this data

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
figure is an estimate from .noise of the static channel, weighted by a conversion's boxcar.
