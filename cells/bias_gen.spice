* Bias generator

.subckt bias_gen VDD VSS IBIAS EN PBIAS

* reference diode, IBIAS is the gate line of every NMOS sink
* unit density 2 uA/um at L=0.5 for every NMOS sink
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 20 uA at 0.1 V saturation margin, ss -40 C

* PMOS reference for the integrator OTA
XMPM PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ unit copy, 20 uA
XMPD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ PMOS unit density 1 uA/um

* enable inverter
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized

* power-down clamps
XMNC IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes IBIAS, holds every sink off
XMPC PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds every PMOS source off

.ends bias_gen
