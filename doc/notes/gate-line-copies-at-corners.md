# Feedback currents off by 5 % at the corners with the drawn array

**Failed.** With the extracted IDAC array in the benches, the count bench (CI run of f5a7db9,
stopped before its end) read 188 at ss_cold against 190 to 194, and its feedback currents were
2.1105 uA (source) and 2.1198 uA (sink) there and 1.9107 and 1.8918 uA at ff_hot, while tt stayed
at 1.9987 and 2.0000 uA. On the schematic array the same bench had read 192 at every corner.
Giving the copies on VGN the array's finger size (0.62 um by 9.92 um, as 5-, 10- and 20-finger
devices) left 1.8703 and 1.8537 uA at ff_hot and 197 counts.

**Cause.** The kit's models do not give a many-finger device the current of its fingers taken
one by one. A DC deck at the three corners with a 10-finger reference of single 0.62 x 9.92 um
devices at 1 uA gave its copy drawn as W = 12.4 um, nf = 20: 2.226 uA at tt, 2.105 uA at ff
(85 C) and 2.407 uA at ss (-40 C), and the same copy as one finger with m = 20: 2.0002, 2.0029 and
1.9970 uA. The schematic array had its segments drawn as many-finger devices too, so the two
sides agreed. The extraction turns every finger into a device of its own, and only the array's
side changed.

**Fix.** Every copy of VGN in the bias cell and the feedback DAC's sink is the array's single
finger, repeated with `mult` as the array repeats it. `mult` shares one mismatch draw among the
copies of a device, and the kit divides that draw by the square root of `mult`, so the device
spreads as much as the mean of that many independent fingers; drawing those copies next to the
array will give each finger its own.
