# IDAC gate line over 10 pF in the first drawing

**Failed.** In the first drawing of the array, Magic's extraction (`signoff extract
signoff/colmox_idac_array.toml`, capacitance only) gave VGN 2.0 pF of wiring, 1.24 pF of it to
VSSA. With 265 gates of 32 fF that is about 10.5 pF, over the plan's 10 pF.

**Cause.** The VGN strap ran over the dummy ring, every net had a track over every column
(including VGN's, which ran beside B0's over all nine columns), and each drain stub passed
0.15 um below the VGN strap.

**Fix.** The VGN straps and all tracks stay off the ring, a net has a track only over the columns
that hold its fingers, the drain stubs keep 0.30 um from the VGN strap, and the row pitch went
from 2.1 to 2.6 um. The wiring is now 1.41 pF, and the array bench reads 9.79 pF on VGN at tt on
the extracted array. Most of what is left is the gates' own poly and the straps over the
substrate.
