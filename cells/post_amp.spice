* Post amplifier

.subckt post_amp VDD VSS INP INN OUTP OUTN NBIAS

* input pair
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 0.25 V overdrive at 0.4 mA for HD3, low VT keeps the tail saturated at ss, 85 C
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches XM1

* tail sink, 40 units of the bias reference
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 $ 0.8 mA

* loads
XRLP VDD OUTP sky130_fd_pr__res_generic_po w=2 l=50 $ 1.2 kohm for 13 dB
XRLN VDD OUTN sky130_fd_pr__res_generic_po w=2 l=50 $ matches XRLP

.ends post_amp
