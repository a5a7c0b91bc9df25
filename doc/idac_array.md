# IDAC unit array

The array holds every current source of the IDAC, each made of one finger of
`sky130_fd_pr__nfet_01v8`, 0.62 um wide and 9.92 um long. A finger carries 100 nA when its gate
sits on VGN and its drain near VGN's own level, which is where the steering cells' cascodes hold
it. The reference is 10 diode-connected fingers, so the ratio sets the unit and no absolute current
matters here. The array's own bench feeds them 1 uA. In the macro they share VGN with 30 more
copies of the unit finger beside the array, and all 40 take 4 uA from `colmox_ref_mirror`
(a 1:4 mirror of IBIAS), so that the reference's spread halves (`doc/notes/idac-reference-growth.md`).

| device | fingers | current at tt | drain |
|---|---|---|---|
| reference | 10 | 1 uA | VGN |
| T0 to T14 | 16 each | 1.6 uA | own port |
| B3, B2, B1, B0 | 8, 4, 2, 1 | 800, 400, 200, 100 nA | own port |
| dummies | 104 | none | VSSA |

| port | description |
|---|---|
| VSSA | sources, substrate taps and every dummy terminal |
| VGN | gate line, and the reference's drains |
| T0 to T14 | thermometer segment drains; Tk is on while the code's upper nibble exceeds k |
| B3 to B0 | binary cell drains, bits 3 to 0 of the code |

## Finger

W/L stays 1/16 as in the first cut, because the bias cell's copies of VGN set the feedback DAC's
full scale and kept that ratio. So only the area could change. The copies were later redrawn as
this same single finger repeated with `mult` (see the note on the gate-line copies at the
corners). The unit bench
(`benches/array_unit.sp`) places 16 single fingers of each size on a 10-finger reference at 1 uA,
drains at 0.66 V, and one more finger for the gate capacitance at 10 kHz.

| finger | sigma(dI/I) at tt | at ss_cold | gate capacitance at tt | 265 gates |
|---|---|---|---|---|
| 0.5 x 8 um, first cut | 3.42 % | 3.90 % | 21.0 fF | 5.56 pF |
| 0.62 x 9.92 um, drawn | 2.65 % | 3.03 % | 32.0 fF | 8.47 pF |
| 1 x 16 um | 1.38 % | 1.58 % | 82.5 fF | 21.9 pF |

Each spread is the root mean square of the spreads of 20 mismatch samples (`signoff sim
signoff/colmox_idac_array.toml unit --corner tt --samples 20`, and the same at ss_cold). The drawn
finger is the largest that keeps the extracted gate line under 10 pF. It misses the plan's 2 % at
ss_cold, which needs about the 1 x 16 um finger and a gate line of 22 pF. The note on the IDAC unit
finger gives the reasons.

## Placement

The 265 active fingers and 8 spare dummies fill a table of 7 columns by 39 rows, and a ring of 96
dummies surrounds it, so the grid is 9 by 41 fingers, 101 by 122 um. B0 takes the centre, with the
reference next to it. Every other device has its fingers in pairs placed point-symmetrically
about the centre, so a linear gradient in any direction shifts each device by the same fraction.
The binary cells sit next to the reference, and the thermometer segments are dealt out over
eight rings of growing distance from the centre, each ring in a different order, so every segment
has fingers near and far. The table in `layout/colmox_idac_array.tcl` is the map, top row first
(R is the reference, D a spare dummy):

```
 D   T5  T2  T1  T0  T4  D
 D   T6  T3  T13 T14 T3  D
 T8  T7  T14 T12 T11 T13 T2
 T9  T4  T0  T8  T10 T12 T1
 T10 T5  T9  T5  T7  T9  T0
 T11 T1  T6  T4  T3  T8  T14
 T12 T10 T7  T0  T2  T6  T13
 T6  T11 T1  T14 T13 T5  T11
 T7  T8  T2  T12 T12 T1  T10
 T8  T9  T13 T8  T11 T0  T9
 T2  T3  T14 T7  T10 T11 T7
 T3  T4  T9  T6  T4  T10 T6
 T4  T5  T10 T5  T3  T9  T5
 T12 T6  T11 B3  T2  T8  T4
 T13 T7  T12 R   T1  T9  T3
 T14 T0  T13 R   T0  T8  T2
 T0  T1  T14 R   B3  T7  T1
 T10 T2  B3  R   B3  T6  T14
 T11 T3  B2  R   B2  T5  T13
 T12 T4  B1  B0  B1  T4  T12
 T13 T5  B2  R   B2  T3  T11
 T14 T6  B3  R   B3  T2  T10
 T1  T7  B3  R   T14 T1  T0
 T2  T8  T0  R   T13 T0  T14
 T3  T9  T1  R   T12 T7  T13
 T4  T8  T2  B3  T11 T6  T12
 T5  T9  T3  T5  T10 T5  T4
 T6  T10 T4  T6  T9  T4  T3
 T7  T11 T10 T7  T14 T3  T2
 T9  T0  T11 T8  T13 T9  T8
 T10 T1  T12 T12 T2  T8  T7
 T11 T5  T13 T14 T1  T11 T6
 T13 T6  T2  T0  T7  T10 T12
 T14 T8  T3  T4  T6  T1  T11
 T0  T9  T7  T5  T9  T5  T10
 T1  T12 T10 T8  T0  T4  T9
 T2  T13 T11 T12 T14 T7  T8
 D   T3  T14 T13 T3  T6  D
 D   T4  T0  T1  T2  T5  D
```

## Wiring

Each row of fingers has a VGN strap in metal1 over the gate contacts and a VSSA strap in metal1
over a continuous substrate tap below the sources. The VSSA straps meet two metal1 spines at the
array's sides. Each drain reaches, through a metal1 stub over its own gate, a metal2 track of its
device that runs down the column to the array's bottom edge, where one metal3 line a device joins
the columns and carries the port label. A device has a track only over the columns that hold its
fingers. The reference's drains go to the VGN track, which also ties every row's VGN strap. The
dummies have their gate contact below, and gate, source and drain tied to the tap in local
interconnect, so that the VGN strap passes over them untouched.

The drawing is made with the kit's device generator in Magic (`make layout`, which writes
`build/layout/colmox_idac_array.gds`). `doc/colmox_idac_array.png` is generated from that GDS by
`make doc/colmox_idac_array.png` (`layout/plot.py`, KLayout with the kit's layer colours).

## Results

Every figure below is from the extracted array (Magic, capacitance only) at tt. The table comes
from one whole run, `signoff run signoff/colmox_idac_array.toml` (SIGNOFF PASS, 27 s on two
cores), which also caught the planted fault, one B1 finger written as B0 in the table, by LVS.

| check or figure | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | zero errors |
| LVS against the schematic | match |
| array DNL, worst of 20 samples (at most 0.5 LSB) | 0.404 LSB |
| array INL, worst of 20 samples (at most 1 LSB) | 0.563 LSB |
| VGN capacitance, array alone, 20 samples | 9.79 to 9.80 pF |
| unit current, 20 samples | 98.9 to 101.6 nA |
| area | 12,308 um2, 369 fingers |

The array's bench holds every drain at 0.66 V, near VGN's own 0.656 V at tt, which is where the
steering cells' cascodes keep them, and builds the 256 codes from the 19 segment currents as the decoder combines them. The gate
capacitance comes from the same deck, by an AC current into VGN at 10 kHz. The copies in the bias
cell, the feedback DAC, the OTA and the VDAC buffer add about 48 fingers' worth of gate to the
line, about 1.5 pF more by the figures above, so the whole line is near 11 pF. That is an
estimate from the finger's capacitance, not a simulated figure.

In the macro's own IDAC bench, a DC sweep of the 256 codes through the decoder and the steering
cells, the extracted array gives a worst DNL of 0.433 LSB and INL of 0.730 LSB over 20 samples
(`signoff sim signoff/colmox.toml idac --corner tt --samples 20`), against 0.333 and 0.364 LSB for
the schematic of the same finger. Each sample draws its own mismatch for every device, and the
extracted array has one device a finger where the schematic has one a segment, so the two sets of
draws differ.

The extracted array costs simulation time. The channel bench at tt took 1.57 CPU-s a clock cycle
against 1.09 with the schematic (its own cpu_s_per_cycle, ngspice's CPU time over 1014 cycles).
One nominal run of the IDAC sweep took 85.8 CPU-s against 33.3, and the wake bench at tt 153 CPU-s
against 92 (user time of `signoff sim`, almost all of it ngspice). The 104 dummies are evaluated like every other device.
The wake bench's own figures did not move at the time (50.0 us to the first valid decision, then
still read with device bypass, and 17.5 us to the reset's opening at tt, with either array); the
README gives the later CI figures. In the channel bench at tt the extracted array gave
code 146, counts 130 and 233 and an error of 1.05 counts (at most 2), and the schematic of the same
finger code 147, counts 123 and 227 and 0.03 counts.
