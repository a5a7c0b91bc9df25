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
VCODE ─┤  + vdac_buffer ── SNS_TOP ─[sensor]─ SNS_BOT ─┬─┤├─┬── INT ─► comparator ─► retime ─► BIT
       │                                        │      └ ota ┘ (+ in VREF)  phi1 CLK↑     phi2 CLK↓  │
       │                          IDAC sinks I_idac    fbdac ±2 uA ◄── BIT, FB_EN, FB_SRC           │
IBIAS ─► ref_mirror 1:4 ─► VGN ─► bias copies   ▲                                                 ▼
         for fbdac, ota, vdac_buffer            └─ IDAC code, RST_INT, BOOST ◄─ colmox_seq (RTL) ◄─ START MODE LEN ICODE PD RST_N
                                                                                     └─► DONE COUNT CAL
```

## Ports

| port | direction | description |
|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply, same range |
| VREF | input | 0.9 V, gates only |
| IBIAS | input | 1 uA sunk by the macro, in power-down too; a 1:4 mirror of it feeds the IDAC reference, which every bias copies |
| PD | input | power-down, active high; every bias off and CLK stopped inside |
| CLK | input | 1 MHz |
| RST_N | input | sequencer reset, active low, asynchronous |
| VCODE[4:0] | input | VDAC code |
| START | input | starts one measurement on a rising edge |
| MODE[1:0] | input | 0 calibrate then convert, 1 convert with ICODE, 2 calibrate only, 3 as 1 |
| LEN | input | 0 for 256 cycles, 1 for 4096 |
| ICODE[7:0] | input | IDAC code in mode 1; 0 turns the IDAC off |
| SNS_TOP | output | sensor top node, 0.9 to 1.4 V; at VDDA in power-down |
| SNS_BOT | inout | sensor low end, virtual ground at VREF |
| DONE | output | high from the end of a measurement to the next START |
| COUNT[12:0] | output | ones count |
| CAL[7:0] | output | calibrated IDAC code |

## Operation

The host picks the VDAC code as the highest one whose baseline current stays at or below 15 uA,
then releases PD. IBIAS must already flow then, as in the wake bench, which applies it from the
start: it keeps its own diode stack biased in power-down, and when PD falls a 1:4 copy of that
stack feeds 4 uA into the IDAC reference (40 unit fingers), whose gate line every other bias
copies. BOOST, armed in power-down, charges the IDAC gate line and the cascode lines from the
moment PD falls until 2 cycles into the hold, and a switched diode stops it just short of the
line's level. The sequencer holds the integrator in reset for 7 cycles once PD is synchronised. A
START edge that arrives in power-down or during this hold is kept, clears DONE at once and puts its
first IDAC code out within three cycles (ICODE in modes 1 and 3, code 128 in modes 0 and 2), so the
IDAC takes the sensor's current through the hold. The measurement starts as the hold ends, and the
reset opens 10.5 to 11.5 us after PD falls. In power-down the VDAC buffer's output device is held
on with its gate at VREF, so SNS_TOP waits at VDDA (the string is open and SNS_BOT floats with it)
and comes down onto its level when the bias is up.

In mode 0 a measurement calibrates and then converts. The calibration is a binary search, MSB
first. Each step resets the integrator for 3 cycles and integrates for 40, the first of them
with the feedback DAC forced to source 2 uA, and keeps its bit while the comparator still sees INT
below VREF, that is while the input current is above about -50.6 nA. A step that sees INT above
VREF after its forced cycle ends at once. The calibrated code appears on CAL and drives the IDAC
for the conversion. A calibration takes at most 344 cycles.

A conversion resets the integrator for 2 cycles and runs N = 256 or 4096 feedback cycles. The
first is a forced source, counted as a zero, and the rest follow the comparator, which strobes on
each CLK rise; the decision is retimed on the CLK fall and steers the feedback DAC for the next
cycle. COUNT holds the ones, so that

    I_in = I_sensor - I_idac = 4 uA x COUNT / N - 2 uA.

For example, with the IDAC at code 146 (14.60 uA) and a 10 kOhm sensor at VDAC code 12 (1.046 V,
14.63 uA), I_in is about 0.02 uA and a 256-cycle conversion counts 130 (the channel bench at tt in
the CI run of 7cf545c: the transistors, schematic with the array extracted, calibrated to code 146
and counted 130, and so did the model at that code). A readout works in the units of
the two DACs, which copy the same bias: the baseline current is CAL x 100 nA plus the first
conversion's I_in, and a gas step moves the conductance by the change of I_in over SNS_TOP less
VREF.

Mode 1 converts with ICODE on the IDAC, and mode 2 calibrates only. Raising PD during a
measurement stops it and parks the analog controls; a new START is needed once PD falls again.
RST_N clears every output at once. START is taken on a rising edge after its two-flop
synchroniser, so a START that is already high when RST_N rises counts as an edge and starts a
measurement.

## Key figures

Typical corner (tt, 1.8 V, 27 C) unless a corner is named, from the CI run of 7cf545c, like
every figure in this datasheet except the count over mismatch samples, which comes from the
mismatch record (`doc/mismatch.md`, commit 6d78723, the same circuit).

| figure | value | view |
|---|---|---|
| full scale of I_in | -2 to +2 uA | design |
| one count | 15.6 nA at N = 256, 0.977 nA at N = 4096 | model, tt block parameters |
| input-referred noise, 4096 cycles at 100 kOhm | 0.37 nA (.noise), 0.39 nA (drawn in the model) | schematic, array extracted; model. Both are estimates from .noise |
| dynamic range, 2 uA over noise and quantisation at N = 4096 | 72.4 dB | model, estimate from .noise |
| largest resistance error, 10 k to 320 kOhm, 0.1 to 10 % change | 0.13 % at ff_hot, 0.11 % at tt | model, noise drawn |
| baseline currents that the IDAC cancels | 0 to 25.5 uA in 100 nA steps; the VDAC code keeps it at or below 15 uA | design |
| calibration time | at most 344 cycles | RTL |
| conversion time | N + 2 cycles, after the 7-cycle hold on a wake-up | RTL |
| VDDA current while converting, less sensor and IDAC | 50.3 uA | schematic, array extracted |
| VDDA current in power-down, CLK running | 0.0100 uA at ff_hot | schematic, array extracted |
| wake-up to the first valid decision | 11.999 us at every corner; the reset opens 11.5 us after PD falls | schematic, array extracted |
| feedback DAC source and sink, 20 mismatch samples | 1.9761 to 2.0169 uA and 1.9727 to 2.0224 uA (the IDAC reference's common part about 0.45 % sigma) | schematic, array extracted |
| 256-cycle count of 1.000 uA, 20 mismatch samples | 191 to 193 | schematic, array extracted |
| sequencer | design area 5,589 um2 on sky130hd, 46 % utilisation in the final report, with 168 taps, routed with no violation | OpenROAD flow |

## Results

The table lists every row at every corner, with the view that gives its figure. Rows from the
model use block simulations at the same corner in the same run: the feedback DAC's currents, the
amplifier's gain, gm and C_int, the comparator's offset, the IDAC's segment currents, the VDAC's
levels, the leakage at SNS_BOT, the parts of SNS_TOP and of the IDAC current that follow the
decision, and the noise density from .noise. Rows marked stretch are printed and gate nothing; a
row of the project's own (the feedback DAC's levels, the IDAC wander, the reset's release, START
during the hold) sits beside those of the specification. Where a row has a sweep, the values are
given in its order (10 k, 100 k and 320 kOhm for the residual; 10 k and 320 kOhm for the VDAC
buffer).

<!-- results: written by doc/table.py from the CI run of 7cf545c; do not edit -->

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| residual | at most 100 nA | 16.67 / 22.746 / 28.912 | 11.8 / 42.746 / 22.721 | 26.89 / 20.169 / 29.387 | schematic, array extracted |
| count_tt | 191 to 193 counts | 192 |  |  | schematic, array extracted |
| count | 190 to 194 counts | 192 | 191 | 191 | schematic, array extracted |
| channel_tt | at most 2 counts | 1.0298 |  |  | schematic, array extracted |
| channel | at most 3 counts | 1.0298 | 0.22048 | 0.23286 | schematic, array extracted |
| idac_dnl | at most 0.5 LSB | 0.33903 (worst of 20 samples) |  |  | schematic, array extracted |
| idac_inl | at most 1 LSB | 0.61967 (worst of 20 samples) |  |  | schematic, array extracted |
| ota_gain | at least 60 dB | 83.082 | 83.282 | 81.684 | schematic |
| ota_pm | at least 55 deg | 130.82 | 120.22 | 141.71 | schematic |
| vbuf_pm | at least 45 deg | 82.072 / 66.523 | 78.25 / 69.871 | 80.13 / 63.483 | schematic |
| wakeup | at most 20 us | 11.999 | 11.999 | 11.999 | schematic, array extracted |
| pd_current | at most 1 uA |  |  | 0.010016 | schematic, array extracted |
| supply | at most 80 uA | 50.331 |  |  | schematic, array extracted |
| model_agreement | at most 2 counts | 0 | 1 | 0 | model against the channel bench's transistors (schematic, array extracted) |
| model_resistance_error (stretch) | at most 0.1 % | 0.1136 | 0.12895 | 0.13293 | model, block parameters at the corner |
| noise (stretch) | at most 0.5 nA | 0.36717 | 0.38384 | 0.36148 | schematic, array extracted, .noise estimate |
| seq_bench | at most 0 | 0 |  |  | RTL in Icarus |
| seq_checks | at least 1 | 377 |  |  | RTL in Icarus |
| seq_reset | at most 0 | 0 |  |  | RTL in Icarus |
| flow_violations | at most 0 | 0 |  |  | OpenROAD flow, sky130hd |
| flow_setup | at least 0 ns | 297.51 |  |  | OpenROAD flow, sky130hd |
| flow_hold | at least 0 ns | 0.2086 |  |  | OpenROAD flow, sky130hd |
| flow_derate | at least 5 % | 5 |  |  | OpenROAD flow, sky130hd |
| flow_period | at most 1000 ns | 1000 |  |  | OpenROAD flow, sky130hd |
| reset_release | at most 12 us | 11.501 | 11.502 | 11.501 | schematic, array extracted |
| wakeup_margin | at most 15 us | 11.999 | 11.999 | 11.999 | schematic, array extracted |
| wake_top_below | at most 20 mV | 8.7963 | 16.474 | 9.9468 | schematic, array extracted |
| start_during_hold | at most 0 | 0 |  |  | RTL in Icarus |
| start_during_hold_checks | at least 10 | 70 |  |  | RTL in Icarus |
| idac_wander | at most 10 nA | 0.91137 |  |  | schematic, array extracted |
| fbdac_source_tt | 1.994 to 2.006 uA | 2.0008 |  |  | schematic, array extracted |
| fbdac_source | 1.984 to 2.016 uA | 2.0008 | 1.9958 | 2.0029 | schematic, array extracted |
| fbdac_sink_tt | 1.994 to 2.006 uA | 1.9997 |  |  | schematic, array extracted |
| fbdac_sink | 1.984 to 2.016 uA | 1.9997 | 1.9953 | 2.0013 | schematic, array extracted |
| fbdac_source_samples | 1.96 to 2.04 uA | 1.9761 (worst of 20 samples) |  |  | schematic, array extracted, 20 mismatch samples |
| fbdac_sink_samples | 1.96 to 2.04 uA | 1.9727 (worst of 20 samples) |  |  | schematic, array extracted, 20 mismatch samples |
| array_dnl | at most 0.5 LSB | 0.40413 (worst of 20 samples) |  |  | extracted array |
| array_inl | at most 1 LSB | 0.56314 (worst of 20 samples) |  |  | extracted array |

<!-- end of results -->

## Curves

Each plot but the last is made by `doc/plots.py` from the run's folders (`make datasheet-plots`)
and names its view and run. The picture of the array is made from its GDS by `layout/plot.py`.

![transfer](plots/transfer.png)

The transfer of a 256-cycle conversion with the IDAC off, in the model with each corner's block
parameters, with the count bench's transistor points at 1.000 uA. The model's staircase sits on
the ideal line N (I_in + 2 uA) / 4 uA within a count.

![resistance error](plots/resistance_error.png)

The model's resistance error over the sweep, 4096-cycle conversions with noise drawn. It falls
with the baseline current, so 320 kOhm (1.56 uA of baseline, where one count is 0.0625 % of the
baseline) is the worst line at every corner.

![IDAC linearity](plots/idac_linearity.png)

DNL and INL of the IDAC with its unit array extracted, over the 20 mismatch samples at tt, the
sample with the largest |DNL| or |INL| drawn in colour.

![loop gain](plots/loop_gain.png)

The integrator's loop (10 kOhm sensor, crossing at its upper unity-gain frequency) and the VDAC
buffer's loop at its lowest-margin code and sensor, at the three corners.

![wake-up](plots/wake.png)

A wake-up at tt with a conversion requested as PD falls: the IDAC takes its code as soon as START
is taken and conducts once its gate line has started, about 3 us after PD falls; SNS_TOP waits at
VDDA and the VDAC buffer brings it down onto its level by 5 us, at most 8.8 mV below it on the way;
the integrator's reset opens at 11.5 us, and the first valid decision comes at 11.999 us.

![noise](plots/noise.png)

Input-referred current noise at 100 kOhm from .noise, with the six largest contributors. The
reference's 30 copy fingers beside the array, the VDAC buffer's input pair and single fingers of
the IDAC array lead.

![IDAC array](colmox_idac_array.png)

The drawn IDAC unit array: common-centroid fingers with the reference in the middle and a ring of
dummies.

## Limits of this data

- Every figure is simulated; nothing has been measured.
- ngspice has no periodic noise analysis and its devices are silent in transient, so every noise
  figure is an estimate from .noise of the static channel, weighted by a conversion's boxcar.
- The model's resistance error misses the 0.1 % stretch row at 320 kOhm, where the count's
  quantisation and the noise estimate are of that size.
- Only the IDAC unit array is drawn. The integrator's reset switch switches its own body, which
  needs an isolated p-well once drawn, and its junctions are not in the schematic.
- At the five crossings of the specification's ranges every block's shortest bench holds its rows,
  and the wake-up reads 11.999 us at all five (the crossings record, made on commit 6d78723).
