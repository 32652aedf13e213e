* a cell in the form Magic extracts it, written for the finger folding test
.subckt cell a b g vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5 as=0.3 ps=2.5 w=2 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.6 ps=5 w=2 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 b b b b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 b g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.3
C0 a vss 1e-15
C1 vss a 2e-15
C2 a b 0.5e-15
.ends cell
