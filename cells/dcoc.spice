* Offset cancellation

.subckt dcoc VDD VSS SENSP SENSN INJP INJN FAST EN IBIAS PBIAS

* control inverters
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMFSN FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMFSP FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized

* integrator resistors
XRIP SENSP AP VSS sky130_fd_pr__res_high_po w=0.35 l=458 $ 460 kohm, sets the loop corner with C
XRIN SENSN AN VSS sky130_fd_pr__res_high_po w=0.35 l=458 $ 460 kohm, sets the loop corner with C

* fast settle path
XMFPN SENSP FAST FP VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 kohm, small against 9.2 kohm
XMFPP SENSP FASTB FP VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ conducts at the high common mode
XMFNN SENSN FAST FN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 kohm, small against 9.2 kohm
XMFNP SENSN FASTB FN VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ conducts at the high common mode
XRFP FP AP VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ Ri/50 less the switch
XRFN FN AN VSS sky130_fd_pr__res_high_po w=0.35 l=7.9 $ Ri/50 less the switch

* Tie each capacitor to the opposite output and drive INJP from GP, so that a
* positive SENSP - SENSN raises the current sunk at INJP.
XCP1 AP GN sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=4 $ 5 pF in four units, as the kit draws at most 30 um a side, within 0.1% of one 50 um square
XCP2 AP GN sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=4 $ 5 pF in four units, as the kit draws at most 30 um a side, within 0.1% of one 50 um square
XCN1 AN GP sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=4 $ 5 pF in four units, as the kit draws at most 30 um a side, within 0.1% of one 50 um square
XCN2 AN GP sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 m=4 $ 5 pF in four units, as the kit draws at most 30 um a side, within 0.1% of one 50 um square

* capacitor reset in power-down
XMSPN AP ENB GN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage, no speed needed
XMSPP AP EN GN VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low leakage, no speed needed
XMSNN AN ENB GP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low leakage, no speed needed
XMSNP AN EN GP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low leakage, no speed needed

* Use low-threshold PMOS for the input pair. The standard device needs about 1.15 V
* of gate-source voltage at -40 C, which would put its source above VDD at the
* 1.05 V input of the fast corner.
XMT CS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 uA, copy of the PBIAS diode
XM1 X1 AP CS CS sky130_fd_pr__pfet_01v8_lvt W=120 L=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 240 um2 for 1 mV offset sigma, weak inversion
XM2 X2 AN CS CS sky130_fd_pr__pfet_01v8_lvt W=120 L=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 240 um2 for 1 mV offset sigma, weak inversion
XM3 X1 GL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ long, low gm against the input pair
XM4 X2 GL VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ long, low gm against the input pair
XRL1 X1 GL VSS sky130_fd_pr__res_high_po w=0.35 l=250.5 $ 250 kohm, GL pole near 4 MHz, far above both loops' crossovers
XRL2 X2 GL VSS sky130_fd_pr__res_high_po w=0.35 l=250.5 $ 250 kohm, GL pole near 4 MHz, far above both loops' crossovers

* output stage
XM5 GP X1 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 uA, 4x mirror of the load
XM6 GN X2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 uA, 4x mirror of the load
XM7 GP DCM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 40 uA at low saturation voltage, low VT as XM13
XM8 GN DCM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 40 uA at low saturation voltage

* compensation
XRZP X1 ZP sky130_fd_pr__res_generic_po w=1 l=59 $ 3 kohm, zero past the second pole
XRZN X2 ZN sky130_fd_pr__res_generic_po w=1 l=59 $ 3 kohm, zero past the second pole
XCCP ZP GP sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 m=4 $ 2 pF, about 11 MHz unity gain, in four units as XCP1, within 0.1% of one 32 um square
XCCN ZN GN sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9 m=4 $ 2 pF, about 11 MHz unity gain, in four units as XCP1, within 0.1% of one 32 um square

* common-mode sense
XRSP GP CM VSS sky130_fd_pr__res_high_po w=0.35 l=1002 $ 1 Mohm, light load on the outputs
XRSN GN CM VSS sky130_fd_pr__res_high_po w=0.35 l=1002 $ 1 Mohm, light load on the outputs
XCSP GP CM sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, cancels the sense pole at the amplifier gate
XCSN GN CM sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, cancels the sense pole at the amplifier gate

* Keep this resistor. The stability bench breaks the common-mode loop across it.
XRJ CM CMG sky130_fd_pr__res_generic_po w=1 l=2 $ 100 ohm, nothing against the 1 Mohm sense

* common-mode amplifier
XM9 DDUM CMG CT1 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low overdrive, headroom for the tails
XM10 DCM VREF CT2 VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low overdrive, headroom for the tails
XRDC CT1 CT2 VSS sky130_fd_pr__res_high_po w=0.35 l=39.4 $ 40 kohm, lowers the gm and sets the common-mode crossover
XM11 CT1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, half copy of the IBIAS diode
XM12 CT2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, half copy of the IBIAS diode
XM13 DCM DCM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:4 into the output stage, low VT keeps XM9 and XM10 saturated at ss, 1.62 V
XM14 DDUM DDUM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches XM13

* Set the output common mode 0.4 V above one injection gate-source voltage, so the
* tails keep their headroom at full correction.
XM15 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA
XM16 VREF VREF SREF VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ injection device at its density
XRX SREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40.4 $ 41 kohm, 0.4 V at 10 uA

* power-down clamps
XMPD DCM EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output sources off
XMGL GL ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the output sinks off

* injection pair
XM17 INJP GP SP VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 2 uA/um at rest
XM18 INJN GN SN VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 2 uA/um at rest
XRDG SP SN sky130_fd_pr__res_generic_po w=1 l=94 $ 4.8 kohm, sets the injection transconductance
XM19 SP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 80 uA tail
XM20 SN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 80 uA tail

.ends dcoc
