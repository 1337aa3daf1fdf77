* already merged
.subckt pair A B
X0 A B A B sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.5 nf=2
.ends
