# Wake-up set by the hold, and SNS_TOP dipping below VREF

**Failed.** The wake-up read 19.999 us at every corner against 20 us, so a 1 MHz clock 50 ppm slow
would fail it. The IDAC got its code only when the 13-cycle hold ended, 15 us after PD fell, and
the first decision after that was the first one the criterion could accept. Meanwhile SNS_TOP fell
from its floating power-down level (1.41 V at tt) to 0.68 V, 0.22 V below VREF, and only came up
when the VDAC buffer had bias, about 5 us after PD fell.

**Cause.** Three things, read from waveforms of the wake bench at tt and ss_cold with VGN, VGP,
the cascode lines, SNS_BOT and the buffer's output gate saved:
- The sequencer put the code out at the hold's end, so the IDAC started late.
- BOOST (3 uA into the gate line for 4 cycles from the third edge after PD) overcharged VGN by
  160 mV at tt. The copies then carried up to 4.6 times their current, and VGN came back from
  above through the reference diode, which took until about 11 us. The cascode lines VCP, VCN,
  VCPF and VCNF, each charged by a 0.5 uA copy into 0.8 or 1.8 pF, came up 4 to 6 us after VGN.
- In power-down the buffer's output gate was clamped to VDDA and OUT floated. When PD fell, the
  VDAC string discharged SNS_TOP, and the Miller capacitors dragged the output gate down with it
  until the output device conducted, about 0.7 V below where it started.

**Fix.**
- A START edge in power-down or during the hold puts its first code out at once (ICODE in
  modes 1 and 3, the first trial code in modes 0 and 2). `tests/rtl/seq_wake_tb.sv` checks the
  code three edges after START in every MODE, in power-down and in the hold, and a test-only
  patch that holds the code back must fail it.
- BOOST is high in power-down, and the bias cell gates it with PDB (a NAND in place of the
  inverter), so the boost starts as PD falls instead of after the synchroniser. It ends 2 cycles
  into the hold. A short NMOS diode (W 4, L 1) switched on only during the boost takes the boost
  current as VGN nears its level, so the line stops 13 mV short at tt (36 mV short at ss_cold,
  13 mV over at ff_hot) and settles the rest of the way on IBIAS. A longer stop device (W 16,
  L 4) stopped lower at every corner and settled later. During the boost, four small switched
  copies also pull VCP and VCPF down and push VCN and VCNF up, so the cascode lines are up by the
  time the boost ends.
- In power-down the buffer's output gate is held at VREF instead of VDDA. The output device is
  then on, OUT waits at VDDA with nothing to load it (the string is open), and the buffer comes
  down onto its level from above. Holding the gate at VSSA instead did the same for SNS_TOP but
  let 36 uA flow through the input pair in power-down (from M8 through M11 and M12 into the
  clamp), because the input next to the string tap then sat at VDDA.
- The hold is 7 cycles, so the reset opens 10.5 to 11.5 us after PD.

With these, the wake bench (schematic, IDAC array extracted, the four-decision post) read a
wake-up of 11.999 us at tt, ss_cold and ff_hot in the CI run of ff12bb7, the reset opening at
11.50 us, every current and SNS_TOP settled by 10.999, 10.999 and 9.999 us, and SNS_TOP at most
8.8, 11.1 and 9.9 mV below its settled level. The pdown bench read 0.010 uA at ff_hot. In
per-cycle tables of the same design's wake runs at ss_cold, the slowest corner, the feedback
source and sink are within 10 nA of their settled values by about 9.5 us, so the 7-cycle hold
leaves about 1 us of margin there. The crossings record, made on commit 5d737c0, reads 11.999 us and at most 12.4 mV below at
all five crossings.
