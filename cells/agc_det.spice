* Gain-loop peak detector

.subckt agc_det VDD VSS OUTP OUTN LOOP CLEAR HIGH LOW IBIAS

* mode inverter
XMLN LOOPB LOOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMLP LOOPB LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized

* sink gate switch
XMBN IBIAS LOOP NB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no current
XMBP IBIAS LOOPB NB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries no current
XMBC NB LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every sink off

* Set the thresholds 0.70 and 0.75 dB under the nominal trips (0.1247 and 0.0990
* of VDD). On the extracted layout the coupling loses 0.40 to 0.42 dB into the
* gates, bias resistors and MIM bottom plates, and with the wiring on the
* first-stage drains each comparator needs 6 to 8 mV of overdrive in the few
* nanoseconds the tone spends near its peak. The schematic alone therefore
* trips 0.2 to 0.35 dB low.
XMSW TOP LOOPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 0.1 percent of the string, drawn as two fingers of 4 um
XRS1 TOP TNH VSS sky130_fd_pr__res_high_po w=1 l=472.12 $ 153.7 kohm, takes the 1.4 kohm given up by XRS2 and XRS3 to keep TP at half VDD
XRS2 TNH TNL VSS sky130_fd_pr__res_high_po w=1 l=28.52 $ 9.6 kohm, high threshold 0.1150 VDD with XRS3
XRS3 TNL TP VSS sky130_fd_pr__res_high_po w=1 l=110.64 $ 36.3 kohm, low threshold 0.0908 VDD
XRS4 TP VSS VSS sky130_fd_pr__res_high_po w=1 l=613.60 $ 200 kohm, input common mode at half VDD

* Wire the low comparator the other way round, so it fires on the negative
* peak. Each output then drives one gate biased at TP and one at a higher tap,
* and the two outputs see the same load.
XCHP OUTP AHP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, 200 kHz corner with 800 kohm
XCHN OUTN AHN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XCLP OUTP ALP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XCLN OUTN ALN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* Draw each bias resistor as two strips. The model puts half of a strip's
* capacitance at each end, so a single strip would overstate the load.
XRHP1 AHP MAHP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRHP2 MAHP TP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRHN1 AHN MAHN VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRHN2 MAHN TNH VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRLP1 ALP MALP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRLP2 MALP TNL VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRLN1 ALN MALN VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm
XRLN2 MALN TP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45 $ 400 kohm

* Size both input pairs for offset against load. A pair's offset sigma is
* about 5.3 mV um / sqrt(W L) at L = 0.5 (2.4 mV here), and the gate that the
* threshold holds off adds about 7 fF per um2 to the load on an output.
* W/L = 20 keeps the pair near weak inversion for gain at 4 uA a side.
XMH1 D1NH AHP S1H VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ 5 um2, load under 0.1 pF, drains on the outer columns of the common-centroid pair
XMH2 D1PH AHN S1H VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ matches XMH1, drains on the outer columns of the common-centroid pair
XMH3 S1H NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA, more raises the pair's gate capacitance
XRH1 VDD D1NH VSS sky130_fd_pr__res_high_po w=0.69 l=168.49 $ 80 kohm, gain 5, wide for matching
XRH2 VDD D1PH VSS sky130_fd_pr__res_high_po w=0.69 l=168.49 $ matches XRH1

* high comparator, second stage
XMH4 D2NH D1PH S2H VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ small gate on the first stage, offset divided by 5, drains on the outer columns of the common-centroid pair
XMH5 D2PH D1NH S2H VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ matches XMH4, drains on the outer columns of the common-centroid pair
XMH6 S2H NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 16 uA for speed
XRH3 VDD D2NH VSS sky130_fd_pr__res_high_po w=0.35 l=29.14 $ 30 kohm, gain 4
XRH4 VDD D2PH VSS sky130_fd_pr__res_high_po w=0.35 l=29.14 $ matches XRH3

* high comparator, output stage
XMH7 YH D2NH S3H VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ offset divided by 20, source shared with its pair
XMH8 XH D2PH S3H VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ matches XMH7, source shared with its pair
XMH9 S3H NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA
XMH10 YH YH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VT keeps XMH7 saturated at 1.62 V
XMH11 XH YH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMH10
XMH12 SETH XH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the mirror, balances XMH13, drawn as two fingers with the drain between
XMH13 SETH NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA, flows only while XMH12 is on
XMH14 XH LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds XMH12 off
XMH15 SETH LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds SETH low

* high flag latch, clear wins
XMH16 QBH SETH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMH17 QBH QH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMH18 UH1 SETH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMH19 QBH QH UH1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMH20 QH CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMH21 QH LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMH22 QH QBH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMH23 UH2 CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XMH24 UH3 LOOPB UH2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XMH25 QH QBH UH3 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XMH26 QNH QH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMH27 QNH QH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XMH28 HIGH QNH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flip-flop input
XMH29 HIGH QNH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flip-flop input

* low comparator, input stage
XML1 D1NL ALN S1L VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ as XMH1, drains on the outer columns of the common-centroid pair
XML2 D1PL ALP S1L VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=2.9 as=1.45 pd=21.16 ps=10.58 $ matches XML1, drains on the outer columns of the common-centroid pair
XML3 S1L NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA
XRL1 VDD D1NL VSS sky130_fd_pr__res_high_po w=0.69 l=168.49 $ 80 kohm
XRL2 VDD D1PL VSS sky130_fd_pr__res_high_po w=0.69 l=168.49 $ matches XRL1

* low comparator, second stage
XML4 D2NL D1PL S2L VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ as XMH4, drains on the outer columns of the common-centroid pair
XML5 D2PL D1NL S2L VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ matches XML4, drains on the outer columns of the common-centroid pair
XML6 S2L NB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 16 uA
XRL3 VDD D2NL VSS sky130_fd_pr__res_high_po w=0.35 l=29.14 $ 30 kohm
XRL4 VDD D2PL VSS sky130_fd_pr__res_high_po w=0.35 l=29.14 $ matches XRL3

* low comparator, output stage
XML7 YL D2NL S3L VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ as XMH7, source shared with its pair
XML8 XL D2PL S3L VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ matches XML7, source shared with its pair
XML9 S3L NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA
XML10 YL YL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMH10
XML11 XL YL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XML10
XML12 SETL XL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice the mirror, drawn as two fingers with the drain between
XML13 SETL NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 8 uA while XML12 is on
XML14 XL LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds XML12 off
XML15 SETL LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds SETL low

* low flag latch, clear wins
XML16 QBL SETL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XML17 QBL QL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XML18 UL1 SETL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XML19 QBL QL UL1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XML20 QL CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XML21 QL LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XML22 QL QBL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XML23 UL2 CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XML24 UL3 LOOPB UL2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XML25 QL QBL UL3 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
XML26 QNL QL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XML27 QNL QL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized
XML28 LOW QNL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a flip-flop input
XML29 LOW QNL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flip-flop input

.ends agc_det
