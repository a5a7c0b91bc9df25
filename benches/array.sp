* colmox idac array: segment currents at fixed drain voltages, and the gate line's capacitance
* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0
.param vdrain=0.66

vdd vdd 0 {vdd}
ibias vdd vgn dc 1u ac 1
xarray 0 vgn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b3 b2 b1 b0 colmox_idac_array

* drains at the level that the steering cells' cascodes hold, about VGN at tt
vt0 t0 0 {vdrain}
vt1 t1 0 {vdrain}
vt2 t2 0 {vdrain}
vt3 t3 0 {vdrain}
vt4 t4 0 {vdrain}
vt5 t5 0 {vdrain}
vt6 t6 0 {vdrain}
vt7 t7 0 {vdrain}
vt8 t8 0 {vdrain}
vt9 t9 0 {vdrain}
vt10 t10 0 {vdrain}
vt11 t11 0 {vdrain}
vt12 t12 0 {vdrain}
vt13 t13 0 {vdrain}
vt14 t14 0 {vdrain}
vb3 b3 0 {vdrain}
vb2 b2 0 {vdrain}
vb1 b1 0 {vdrain}
vb0 b0 0 {vdrain}

.control
op
echo vgn_v = $&v(vgn)
echo seg_t0 = $&i(vt0)
echo seg_t1 = $&i(vt1)
echo seg_t2 = $&i(vt2)
echo seg_t3 = $&i(vt3)
echo seg_t4 = $&i(vt4)
echo seg_t5 = $&i(vt5)
echo seg_t6 = $&i(vt6)
echo seg_t7 = $&i(vt7)
echo seg_t8 = $&i(vt8)
echo seg_t9 = $&i(vt9)
echo seg_t10 = $&i(vt10)
echo seg_t11 = $&i(vt11)
echo seg_t12 = $&i(vt12)
echo seg_t13 = $&i(vt13)
echo seg_t14 = $&i(vt14)
echo seg_b3 = $&i(vb3)
echo seg_b2 = $&i(vb2)
echo seg_b1 = $&i(vb1)
echo seg_b0 = $&i(vb0)

* the reference's gm is in the real part, the gate line in the imaginary one
ac lin 1 10k 10k
let admittance = 1 / v(vgn)
let vgn_cap = 1e12 * imag(admittance) / (2 * pi * 10e3)
echo vgn_cap_pf = $&vgn_cap
.endc
.end
