* three fingers and a dummy, written in Magic's form for the simulated netlist's tests
.subckt small VSSA VGN T0 B0
X0 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1798 pd=1.82 as=85.0 ps=860.9 w=0.62 l=9.92
X1 T0 VGN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1798 pd=1.82 as=0.1798 ps=1.82 w=0.62 l=9.92
X2 VGN VGN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1798 pd=1.82 as=0.1798 ps=1.82 w=0.62 l=9.92
X3 B0 VGN VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1798 pd=1.82 as=0.1798 ps=1.82 w=0.62 l=9.92
X4 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1798 pd=1.82 as=0 ps=0 w=0.62 l=9.92
Cw0 B0 T0 1e-16
Cw1 VGN VSSA 2e-14
.ends
