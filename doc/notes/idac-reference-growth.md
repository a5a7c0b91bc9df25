# Feedback DAC over mismatch: the IDAC reference grown to 40 fingers

**Failed.** Over the fbdac bench's 20 fixed-seed samples at tt, one sample of the feedback source
(2.0440 uA) and one of the sink (2.0419 uA) fell outside 1.96 to 2.04 uA (commit c5d6a89). Split
with each sample's VGN, the IDAC reference diode (10 unit fingers fed by IBIAS) gave 0.81 % sigma
and the source and sink chains 0.55 and 0.63 % of their own (note "Feedback DAC source spread by
2.2 % over mismatch"). Two attempts on the source chain and one on the sink had not moved that.

**Cause.** The reference's spread is common to the IDAC and to both DACs. It cancels in a reading
but not in the count of an external current, and with it the 2 % window is about two sigma.

**Fix.** VGN is now set by 40 unit fingers at 100 nA: the array's 10-finger reference as drawn,
and 30 copies of the unit finger in a new cell, `colmox_ref_mirror`. The cell takes IBIAS into a
stack of three NMOS (W 4, L 20 um each) and feeds VGN 4 uA through a 1:4 copy of that stack and a
PMOS pair (two low-Vt devices of W 20, L 20 um in series on each side). Both legs are cascoded by
devices whose gates sit on their own lines: the NMOS cascodes take their drain bias from a low-Vt
device's smaller Vgs, and the PMOS cascodes' gate sits 80 mV below VGR across RCAS. Every block
that took IBIAS as its gate line now takes VGN. The leg switch opens in power-down and VGR is then
held at VDDA, while IBIAS keeps its stack biased from the bench.

| figure | before | after |
|---|---|---|
| reference part of VGN, sigma | 0.81 % | 0.41 % (fingers) and 0.17 % (mirror, 40 seeds of an op deck) |
| source over 20 samples at tt | 1.9678 to 2.0440 uA | 1.9761 to 2.0169 uA |
| sink over 20 samples at tt | 1.9656 to 2.0419 uA | 1.9727 to 2.0224 uA |
| source, sink at tt, ss_cold, ff_hot | 2.0011, 1.9980, 2.0016 / 1.9999, 1.9975, 2.0001 uA | 2.0009, 1.9958, 2.0029 / 1.9997, 1.9953, 2.0013 uA |
| wake-up at tt, ss_cold, ff_hot | 11.999 us each | 11.999 us each |
| supply at tt | 42.3 uA | 50.3 uA |

Figures after the fix are from `signoff sim` on each bench (schematic, IDAC array extracted),
before it from the CI run of f103617 and the mismatch record on c5d6a89.

The mirror's ratio, from DC operating points of the cell with 40 fingers on VGN, is within 0.11 %
of 4 at tt, ss_cold, ff_hot, fast and hot at 1.62 V, and fast and cold at 1.98 V. Slow and hot at
1.62 V, which no row or crossing runs, reads 0.41 % low, because the NMOS output cascode has only
90 mV across it there.

## Tried on the way

- **40 fingers drawn in the array's centre.** The placement table grew to 43 rows with the 40
  reference fingers packed around B0, DRC clean and LVS matched. But the array's own configuration
  simulates each finger with its own draw, every finger's draw moved with the new placement, and
  array_dnl read 0.519 LSB on sample 1 (T1 about 2.3 % high at code 31) against 0.5. The array
  stays as drawn, and the 30 extra fingers sit beside it as copies of the unit finger, as every
  other copy of VGN does.
- **One fold, no cascodes.** The 1:4 ratio read 2.5 % low at ss_cold and 1.4 % high at ff_hot,
  where the copies' drains sat 0.3 V away from their diodes'.
- **Self-biased PMOS cascodes without RCAS.** A short cascode left the PMOS pair in triode, where
  a few millivolts between the two drains gave 0.1 to 0.3 %. A longer one matched the drains but
  took the pair's headroom.
- **A stack of W 12 um.** The copy's drain sits at VSSA in power-down. When the leg switch closes
  the copy leaves triode, its channel charge lands on the IBIAS line (0.74 to 0.81 V at tt), and
  only the input stack's gm takes it back off 30 pF. The IDAC current was still 0.5 % high 10 us
  after PD fell, and the wake bench read 16.999 us at tt.
- **A single device of L 20 um.** It woke in time but matched about three times worse, and one
  sample each of the source (1.9563 uA) and the sink (1.9462 uA) missed.
- **A stack of W 4 um with the first cascodes (W 16) and 30 um of RCAS.** The output cascode had
  too little drain at ss_cold (B 0.13 V below A), the ratio read 0.3 % low there, and the IDAC
  current crept up for 8 us, so the wake bench read 13.999 us. Narrower cascodes (W 4) put A near
  0.29 V at ss_cold and a shorter RCAS gives the NMOS leg 40 mV more.
