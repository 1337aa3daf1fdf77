* Gain DAC

.subckt gain_dac VDD VSS D0 D1 D2 D3 D4 D5 D6 D7 LOOP VCTRL VG

* bit buffers
XMB0N DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMB0P DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMB1N DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMB1P DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMB2N DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMB2P DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMB3N DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMB3P DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMB4N DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMB4P DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMB5N DB5 D5 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMB5P DB5 D5 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMB6N DB6 D6 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ three units, balances the two directions of the 127 to 128 carry
XMB6P DB6 D6 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ three units
XMB7N DB7 D7 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ matches XMB6N
XMB7P DB7 D7 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ matches XMB6P

* leg switches
* Scale each switch with the conductance of its leg, so that every leg carries the
* same 0.25 percent of switch resistance at every corner. Use L=0.25 on the PMOS,
* because at L=0.15 an off PMOS leaks about 0.3 nA/um and the switches together
* would draw 15 nA from VDD with LOOP low.
XMS7N S7 DB7 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units for the 42 kohm leg
XMS7P S7 DB7 VDD VDD sky130_fd_pr__pfet_01v8 W=54.8 L=0.25 nf=4 ad=7.946 as=11.919 pd=55.96 ps=83.94 $ four units
XMS6N S6 DB6 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ two units for the 84 kohm leg
XMS6P S6 DB6 VDD VDD sky130_fd_pr__pfet_01v8 W=27.4 L=0.25 nf=2 ad=3.973 as=7.946 pd=27.98 ps=55.96 $ two units
XMS5N S5 DB5 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.41 kohm against the 168 kohm leg
XMS5P S5 DB5 VDD VDD sky130_fd_pr__pfet_01v8 W=13.7 L=0.25 nf=1 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ unit, same on-resistance as XMS5N at tt
XMS4N S4 DB4 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS4P S4 DB4 VDD VDD sky130_fd_pr__pfet_01v8 W=13.7 L=0.25 nf=1 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ unit
XMS3N S3 DB3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS3P S3 DB3 VDD VDD sky130_fd_pr__pfet_01v8 W=13.7 L=0.25 nf=1 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ unit
XMS2N S2 DB2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS2P S2 DB2 VDD VDD sky130_fd_pr__pfet_01v8 W=13.7 L=0.25 nf=1 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ unit
XMS1N S1 DB1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS1P S1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 W=13.7 L=0.25 nf=1 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ unit
XMS0N S0 DB0 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMS0P S0 DB0 VDD VDD sky130_fd_pr__pfet_01v8 W=13.7 L=0.25 nf=1 ad=3.973 as=3.973 pd=27.98 ps=27.98 $ unit
XMST ST VDD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on dummy, the termination sees a unit switch too

* Drive bits 7 and 6 through binary legs straight onto the output and bits 5 to 0
* through an R-2R ladder of 84 and 168 kohm. A plain ladder with the same 21 kohm
* source resistance would draw almost twice the current. Every ratio comes from one
* 168 kohm unit at w=0.35, in parallel for the binary legs.

* binary legs
XR7A S7 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit, one of four for bit 7
XR7B S7 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XR7C S7 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XR7D S7 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XR6A S6 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit, one of two for bit 6
XR6B S6 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit

* ladder
XR5 S5 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XRR4 N4 DAC VSS sky130_fd_pr__res_high_po w=0.35 l=83.72 $ 84.3 kohm, half a unit plus half a unit switch
XR4 S4 N4 VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XRR3 N3 N4 VSS sky130_fd_pr__res_high_po w=0.35 l=83.72 $ matches XRR4
XR3 S3 N3 VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XRR2 N2 N3 VSS sky130_fd_pr__res_high_po w=0.35 l=83.72 $ matches XRR4
XR2 S2 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XRR1 N1 N2 VSS sky130_fd_pr__res_high_po w=0.35 l=83.72 $ matches XRR4
XR1 S1 N1 VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XRR0 N0 N1 VSS sky130_fd_pr__res_high_po w=0.35 l=83.72 $ matches XRR4
XR0 S0 N0 VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit
XRT ST N0 VSS sky130_fd_pr__res_high_po w=0.35 l=168 $ unit, termination

* offset and span
XMA RA LOOPB VDD VDD sky130_fd_pr__pfet_01v8 W=27.4 L=0.25 nf=2 ad=3.973 as=7.946 pd=27.98 ps=55.96 $ 0.2 kohm, opens with LOOP low so code 0 draws nothing
XRA RA DAC VSS sky130_fd_pr__res_high_po w=0.35 l=30.73 $ 31.7 kohm with XMA, puts code 0 at 0.3 VDD
XRB DAC VSS VSS sky130_fd_pr__res_high_po w=0.35 l=37.52 $ 38.3 kohm, puts code 255 at 0.75 VDD with XRA

* mode inverter
XMLN LOOPB LOOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMLP LOOPB LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized

* output and VCTRL pass gates
* Use low-VT devices in both pass gates. A standard pair is over 200 kohm near
* 0.85 V at ss, -40 C and 1.62 V, which would stretch a one-code step to 80 ns.
XMON VG LOOP DAC VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ under 1.7 kohm with XMOP, small against the 9.5 kohm source
XMOP VG LOOPB DAC VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ twice XMON, shortest low-VT PMOS
XMCN VG LOOPB VCTRL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of XMON, carries only the gate charge
XMCP VG LOOP VCTRL VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice XMCN, passes the top of the VCTRL range

.ends gain_dac
