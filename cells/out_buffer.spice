* Output buffer

.subckt out_buffer VDD VSS INP INN OUTP OUTN NBIAS

* followers, body on the substrate
XM1 VDD INP OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ low VT for output headroom, about 3 mS into 2 pF
XM2 VDD INN OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matches XM1

* sinks, 18 units of the bias reference each
XMSP OUTP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=0.5 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 $ 0.36 mA, slews 2 pF at 180 V/us
XMSN OUTN NBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=180 L=0.5 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 $ matches XMSP

.ends out_buffer
