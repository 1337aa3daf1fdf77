* pair, extracted by Magic
.subckt pair VDD VSS INP INN OUT TAIL
X0 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
X1 TAIL INP OUT VSS sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=5 l=0.5
X2 OUT INN TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5
X3 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=16 pd=160 as=32 ps=320 w=5 l=0.5
X4 OUT INP TAIL VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=1
X5 VDD OUT sky130_fd_pr__res_generic_po w=1 l=10
Cw0 OUT VSS 1.5e-15
.ends
