* colmox idac array: one finger's current mismatch and gate capacitance, first cut, drawn finger and a large one
* Device bypass lets the operating point settle on a false one, so this deck turns it off.
.option bypass=0
.param vdrain=0.66

vdd vdd 0 {vdd}
vdrain drain 0 {vdrain}

* the array itself, idle, so that signoff has its cell to place
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 colmox_idac_array

* first cut, 0.5 x 8 um: a 10-finger reference at 1 uA, 16 single fingers, one finger for the gate capacitance
ia vdd ga dc 1u
xrefa ga ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=5 nf=10 ad=0.725 as=0.87 pd=7.9 ps=9.48
va0 drain da0 0
xa0 da0 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va1 drain da1 0
xa1 da1 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va2 drain da2 0
xa2 da2 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va3 drain da3 0
xa3 da3 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va4 drain da4 0
xa4 da4 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va5 drain da5 0
xa5 da5 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va6 drain da6 0
xa6 da6 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va7 drain da7 0
xa7 da7 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va8 drain da8 0
xa8 da8 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va9 drain da9 0
xa9 da9 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va10 drain da10 0
xa10 da10 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va11 drain da11 0
xa11 da11 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va12 drain da12 0
xa12 da12 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va13 drain da13 0
xa13 da13 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va14 drain da14 0
xa14 da14 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
va15 drain da15 0
xa15 da15 ga 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
ea ca 0 ga 0 1
vaca aca ca dc 0 ac 1
xac drain aca 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* drawn finger, 0.62 x 9.92 um: a 10-finger reference at 1 uA, 16 single fingers, one finger for the gate capacitance
ib vdd gb dc 1u
xrefb gb gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=6.2 nf=10 ad=0.899 as=1.079 pd=9.1 ps=10.92
vb0 drain db0 0
xb0 db0 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb1 drain db1 0
xb1 db1 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb2 drain db2 0
xb2 db2 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb3 drain db3 0
xb3 db3 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb4 drain db4 0
xb4 db4 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb5 drain db5 0
xb5 db5 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb6 drain db6 0
xb6 db6 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb7 drain db7 0
xb7 db7 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb8 drain db8 0
xb8 db8 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb9 drain db9 0
xb9 db9 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb10 drain db10 0
xb10 db10 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb11 drain db11 0
xb11 db11 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb12 drain db12 0
xb12 db12 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb13 drain db13 0
xb13 db13 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb14 drain db14 0
xb14 db14 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
vb15 drain db15 0
xb15 db15 gb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82
eb cb 0 gb 0 1
vacb acb cb dc 0 ac 1
xbc drain acb 0 0 sky130_fd_pr__nfet_01v8 L=9.92 W=0.62 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82

* large finger, 1 x 16 um: a 10-finger reference at 1 uA, 16 single fingers, one finger for the gate capacitance
ic vdd gc dc 1u
xrefc gc gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=10 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
vc0 drain dc0 0
xc0 dc0 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc1 drain dc1 0
xc1 dc1 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc2 drain dc2 0
xc2 dc2 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc3 drain dc3 0
xc3 dc3 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc4 drain dc4 0
xc4 dc4 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc5 drain dc5 0
xc5 dc5 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc6 drain dc6 0
xc6 dc6 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc7 drain dc7 0
xc7 dc7 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc8 drain dc8 0
xc8 dc8 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc9 drain dc9 0
xc9 dc9 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc10 drain dc10 0
xc10 dc10 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc11 drain dc11 0
xc11 dc11 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc12 drain dc12 0
xc12 dc12 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc13 drain dc13 0
xc13 dc13 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc14 drain dc14 0
xc14 dc14 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vc15 drain dc15 0
xc15 dc15 gc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec cc 0 gc 0 1
vacc acc cc dc 0 ac 1
xcc drain acc 0 0 sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
op
* each finger's current in A, positive as it sinks
echo unit_a0 = $&i(va0)
echo unit_a1 = $&i(va1)
echo unit_a2 = $&i(va2)
echo unit_a3 = $&i(va3)
echo unit_a4 = $&i(va4)
echo unit_a5 = $&i(va5)
echo unit_a6 = $&i(va6)
echo unit_a7 = $&i(va7)
echo unit_a8 = $&i(va8)
echo unit_a9 = $&i(va9)
echo unit_a10 = $&i(va10)
echo unit_a11 = $&i(va11)
echo unit_a12 = $&i(va12)
echo unit_a13 = $&i(va13)
echo unit_a14 = $&i(va14)
echo unit_a15 = $&i(va15)
echo unit_b0 = $&i(vb0)
echo unit_b1 = $&i(vb1)
echo unit_b2 = $&i(vb2)
echo unit_b3 = $&i(vb3)
echo unit_b4 = $&i(vb4)
echo unit_b5 = $&i(vb5)
echo unit_b6 = $&i(vb6)
echo unit_b7 = $&i(vb7)
echo unit_b8 = $&i(vb8)
echo unit_b9 = $&i(vb9)
echo unit_b10 = $&i(vb10)
echo unit_b11 = $&i(vb11)
echo unit_b12 = $&i(vb12)
echo unit_b13 = $&i(vb13)
echo unit_b14 = $&i(vb14)
echo unit_b15 = $&i(vb15)
echo unit_c0 = $&i(vc0)
echo unit_c1 = $&i(vc1)
echo unit_c2 = $&i(vc2)
echo unit_c3 = $&i(vc3)
echo unit_c4 = $&i(vc4)
echo unit_c5 = $&i(vc5)
echo unit_c6 = $&i(vc6)
echo unit_c7 = $&i(vc7)
echo unit_c8 = $&i(vc8)
echo unit_c9 = $&i(vc9)
echo unit_c10 = $&i(vc10)
echo unit_c11 = $&i(vc11)
echo unit_c12 = $&i(vc12)
echo unit_c13 = $&i(vc13)
echo unit_c14 = $&i(vc14)
echo unit_c15 = $&i(vc15)
* the test source drives the gate, so its own current reads negative
ac lin 1 10k 10k
let cgg_a = -1e15 * imag(i(vaca)) / (2 * pi * 10e3)
echo cgg_a_ff = $&cgg_a
let cgg_b = -1e15 * imag(i(vacb)) / (2 * pi * 10e3)
echo cgg_b_ff = $&cgg_b
let cgg_c = -1e15 * imag(i(vacc)) / (2 * pi * 10e3)
echo cgg_c_ff = $&cgg_c
.endc
.end
