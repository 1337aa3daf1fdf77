* Variable-gain stage

.subckt vga_stage VDD VSS INP INN VCTRL OUTP OUTN NBIAS

* input pair, near weak inversion for gm/Id about 18
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ low VT keeps the tail above 0.15 V at ss, 1.62 V, -40 C
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 $ matches XM1

* steering pair, same device so the thresholds cancel
XM3 OUTP VCTRL TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ twice XM1, takes the whole tail at under 0.1 V overdrive at 85 C
XM4 OUTN VCTRL TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ matches XM3

* tail sink, 40 units of the bias reference
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 $ 0.8 mA, 0.1 V saturation voltage at ss, -40 C

* loads
XRLP VDD OUTP sky130_fd_pr__res_generic_po w=2 l=41 $ 1 kohm, keeps 1 dB of gain margin at ff, 85 C, 1.62 V
XRLN VDD OUTN sky130_fd_pr__res_generic_po w=2 l=41 $ matches XRLP

.ends vga_stage
