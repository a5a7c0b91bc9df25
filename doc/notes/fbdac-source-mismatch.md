# Feedback DAC source spread by 2.2 % over mismatch

**Failed.** Over the fbdac bench's 20 fixed-seed mismatch samples at tt, the feedback DAC's
source read 1.9194 to 2.0955 uA (sigma 2.2 %), against 1.96 to 2.04 uA for every sample
(transistors, schematic with the IDAC array extracted, `signoff sim signoff/colmox.toml fbdac
--samples 20` on commit 947e0d3). The count bench had read 1.8858 to 2.1087 uA in the record
"Calibration and count over mismatch" (commit d0382d8, same netlists).

**Cause.** The source chain was a 10-finger copy of VGN at 1 uA, a cascoded low-Vt PMOS diode
(W 16, L 4) and the source (W 32, L 4), both PMOS in moderate inversion at 0.10 V overdrive and a
gm/Id of 13 at tt. The kit draws one Vth offset for each device with sigma A / sqrt(W L mult), with W
the total width, so nf does not count and a `mult` device spreads as the mean of that many
fingers. In the continuous models that signoff includes, A is 10.89 mV um for pfet_01v8_lvt,
5.856 for pfet_01v8 and 3.356 for nfet_01v8, and the nfet's draw is further multiplied by a
geometry factor (1.37 for the unit finger). The per-bin models in the kit's ngspice directory give the lvt
device 13.89 mV um, which these benches do not use. The small lvt pair thus gave about 2.2 % and
the copy 0.8 %.

pfet_01v8 would nearly halve the slope, but its threshold near 1 V at ss_cold pulls VGP below
the NMOS cascode (note "Feedback source 0.9 % low at ss_cold, 0.8 % low at ff_hot"), so the pair
stays low-Vt and gets its matching from strong inversion and a longer channel instead.

**Fix.** Sizes only; no device was added, so every sample keeps the draws it had before.

| device | before | after | at tt |
|---|---|---|---|
| MCOPYN (copy of VGN) | 10 unit fingers, 1 uA | 80 unit fingers, 8 uA | 0.29 % |
| MCASN | W 4, L 0.5 | W 32, L 0.5 (MREPN's density) | |
| MCASP | W 4, L 0.5 | W 32, L 0.5 (MPO's density) | |
| MMIRP | lvt W 16, L 4, nf 4 | lvt W 30, L 20, nf 8, mult 4 (32 fingers) | 0.26 V overdrive |
| MSRC | lvt W 32, L 4, nf 8 | lvt W 30, L 20, nf 8 (8 fingers) | 0.26 V overdrive, gm/Id 7.6 |

The pair's offset comes to about 0.38 % and the chain's own part to 0.48 %. L = 20 um is the
longest lvt bin, and a longer channel at the same current would be the only way to add area
without lowering the overdrive. The operating point at ss_cold (1.62 V, -40 C) is:

| device | overdrive | Vds | Vdsat |
|---|---|---|---|
| MSRC | 0.207 V | 0.294 V | 0.166 V |
| MPO | weak inversion | 0.426 V | 0.067 V |
| MMIRP | 0.207 V | 0.291 V | 0.166 V |
| MCASN | weak inversion | 0.071 V | 0.044 V |

MCASN keeps only 71 mV at ss_cold (221 mV before), because VGP now sits 0.15 V lower. MCOPYN's
drain still reads 0.674 V (0.670 V before), and the unit finger's current moves by less than
0.3 % between 0.67 and 0.47 V of drain (DC deck of the unit finger at ss_cold), so the source
holds at ss_cold.

The gate capacitance on VGP grows from 0.63 pF (0.21 pF in MMIRP, 0.42 pF in MSRC, at tt) to
14.5 pF (11.6 and 2.9 pF). It is charged by 8 uA in place of 1 uA, so VGP slews its 0.71 V from
VDDA in about 1.3 us at tt. VGN carries 70 more unit gates, about 2.2 pF. The wake bench still
reads 19.999 us to the first valid decision at tt, ss_cold and ff_hot, with every current settled
by 18.999 us and the reset opening at 17.501 to 17.502 us.

## Results

Transistors, schematic with the IDAC array extracted, `signoff sim` on this change:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| source (fbdac) | 2.0011 uA | 1.9980 uA | 2.0016 uA |
| sink (fbdac) | 1.9999 uA | 1.9975 uA | 2.0001 uA |
| ones (count) | 192 | 191 | 192 |
| analog supply (supply) | 42.34 uA | | |
| power-down current (pdown) | | | 0.0059 uA |

Over the fbdac bench's 20 samples at tt the source reads 1.9703 to 2.0282 uA (sigma 0.83 %).
Its own part, the source less the part that follows VGN (VGN's shift in each sample times the
unit finger's gm/Id of 13.9, from each sample's operating point), spreads by 0.50 % (2.10 %
before). The reference's part spreads by
0.68 %, from -1.42 to +1.29 %.

The count bench with `--samples 20` at tt, which draws its own offsets, reads 191 to 193 ones
(190 to 194 before), the source 1.9568 to 2.0260 uA (sigma 0.98 %) and the sink 1.9634 to
2.0198 uA.

## Sink

The sink is unchanged and reads 1.9551 to 2.0329 uA (sigma 1.07 %) over the same samples, with
samples 12 and 14 below 1.96 uA. From the kit's slopes, its 20 fingers give about 0.58 % of
their own (0.80 % in these samples) and the reference's 10 diode fingers about 0.81 %, so 2 % is
near two sigma. A mirror stage fed from a
larger copy could bring the sink's own part from about 0.58 % to about 0.45 %, for more supply
current and another gate line, but the reference's part would stay. That part is common to the
IDAC and both DACs and cancels in a reading. The row fbdac_sink_samples stays unmet and is listed
as pending.

## With the wake-up's start path

The start path of the wake-up (note "Wake-up set by the hold, and SNS_TOP dipping below VREF")
added eleven devices to the bias cell, and every sample's mismatch draws moved with them. In the
CI run of b4ea958, stopped after its fbdac bench had finished, the source read 1.9747 to
2.0490 uA (sigma 1.06 %, one sample above 2.04 uA) and the sink 1.9588 to 2.0487 uA (sigma
1.14 %, three samples outside). The spread is the same as before within the scatter of 20
samples, so the source's row met on one draw and missed on the next. Both rows are listed as
pending. Meeting 2 % on every sample with the reference's 0.8 % left in needs the chain's own
part well under 0.5 %, or a reference with more fingers, which is not grown for this because it
cancels in a reading.

## With the array's fingers merged

Merging the array's parallel fingers (note "Extracted IDAC array slows every bench that holds it")
left the bias cell's reference as one device of 10 fingers and moved every sample's draws again.
Over the fbdac bench's 20 samples at tt (commit c5d6a89, after the bench's PHI2 edges were mended,
note "Feedback DAC bench: the retiming flop lost its bit on a slow clock edge") the source reads
1.9678 to 2.0440 uA and the sink 1.9656 to 2.0419 uA, one sample of each above 2.04 uA. Split with
each sample's VGN (its shift from nominal times the unit finger's gm/Id of 13.9):

| part | sigma | range |
|---|---|---|
| reference (VGN) | 0.81 % | -1.57 to +1.05 % |
| source's own | 0.55 % | -0.82 to +1.15 % |
| sink's own | 0.63 % | -1.32 to +1.36 % |

Sample 6's source is +0.98 % from the reference and +1.15 % of its own; sample 8's sink +0.73 %
and +1.36 %. Own parts near 0.3 % would have kept both within 2 %.

## Sink: two-high stacks of unit fingers, tried

**Tried and dropped.** More gate area at the same current and gate line: the sink as 40 stacks of
two unit fingers (each stack about half a finger's current), four times the area, which halves the
sink's own part. The fbdac bench read 1.9126, 1.9397 and 1.9004 uA at tt, ss_cold and ff_hot
(`signoff sim signoff/colmox.toml fbdac`, with the stacked sink in the schematic): the stack gives
4.4, 3.0 and 5.0 % less than two fingers' current, because the upper finger's source sits above
VSSA and its threshold rises with body effect, by an amount that moves with the corner. A 2 %
spread of the ratio between corners means no count of stacks holds 0.3 % at tt and 0.8 % at every
corner, and the sink would no longer follow the IDAC's unit over temperature. The schematic is
back to 20 single unit fingers; the row stays unmet.

## Source: a two-high stack of the source device, tried

**Tried, not kept.** The source device MSRC as two lvt devices in series, each W 60, L 20 um, nf
16, under the same VGP: four times MSRC's gate area, so its part of the pair's offset halves, and
VGP carries 8.7 pF more. The fbdac bench (`signoff sim signoff/colmox.toml fbdac --samples 20`, on
commit f94389f with the schematic changed in the working tree only) read 1.9464, 1.9477 and
1.9352 uA at tt, ss_cold and ff_hot: the stack gives 2.7, 2.6 and 3.3 % less than the single
device against the single-device diode, a spread of 0.7 % between corners that leaves little of
the 0.8 % row once the width is trimmed at tt. Over the 20 samples the source spread 0.94 % sigma
against 1.08 %, with every draw moved by the added device (the sink, unchanged, read 1.13 % on the
new draws against 0.99 %), so the gain is small against the reference's 0.81 %. The schematic was
left as it is; the wake-up with the larger VGP was not run.

## The reference grown

Both rows were met once VGN was set by 40 unit fingers in place of 10, fed 4 uA by a 1:4 mirror of
IBIAS (note "Feedback DAC over mismatch: the IDAC reference grown to 40 fingers"). The chains
above are unchanged.
