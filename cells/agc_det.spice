* Gain-loop peak detector

.subckt agc_det VDD VSS OUTP OUTN LOOP CLEAR HIGH LOW IBIAS

* mode inverter
XMLN LOOPB LOOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic sized
XMLP LOOPB LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic sized

* bias gate switch
XMBN IBIAS LOOP NB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP IBIAS LOOPB NB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBC NB LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold string
XMSW TOP LOOPB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS1 TOP TNH VSS sky130_fd_pr__res_high_po w=1 l=468.42
XRS2 TNH TNL VSS sky130_fd_pr__res_high_po w=1 l=28.66
XRS3 TNL TP VSS sky130_fd_pr__res_high_po w=1 l=114.19
XRS4 TP VSS VSS sky130_fd_pr__res_high_po w=1 l=613.60

* coupling
XCHP OUTP AHP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCHN OUTN AHN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLP OUTP ALP sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCLN OUTN ALN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bias resistors
XRHP1 AHP MAHP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRHP2 MAHP TP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRHN1 AHN MAHN VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRHN2 MAHN TNH VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRLP1 ALP MALP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRLP2 MALP TNL VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRLN1 ALN MALN VSS sky130_fd_pr__res_high_po w=0.35 l=400.45
XRLN2 MALN TP VSS sky130_fd_pr__res_high_po w=0.35 l=400.45

* high comparator input stage
XMH1 D1NH AHP S1H VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMH2 D1PH AHN S1H VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMH3 S1H NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRH1 VDD D1NH VSS sky130_fd_pr__res_high_po w=0.69 l=168.49
XRH2 VDD D1PH VSS sky130_fd_pr__res_high_po w=0.69 l=168.49

* second stage
XMH4 D2NH D1PH S2H VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMH5 D2PH D1NH S2H VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMH6 S2H NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRH3 VDD D2NH VSS sky130_fd_pr__res_high_po w=0.35 l=59.25
XRH4 VDD D2PH VSS sky130_fd_pr__res_high_po w=0.35 l=59.25

* output stage
XMH7 YH D2NH S3H VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH8 XH D2PH S3H VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH9 S3H NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH10 YH YH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH11 XH YH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH12 SETH XH VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMH13 SETH NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH14 XH LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH15 SETH LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flag latch
XMH16 QBH SETH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH17 QBH QH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH18 UH1 SETH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH19 QBH QH UH1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH20 QH CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH21 QH LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH22 QH QBH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH23 UH2 CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH24 UH3 LOOPB UH2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH25 QH QBH UH3 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMH26 QNH QH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH27 QNH QH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH28 HIGH QNH VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH29 HIGH QNH VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator input stage
XML1 D1NL ALN S1L VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XML2 D1PL ALP S1L VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XML3 S1L NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRL1 VDD D1NL VSS sky130_fd_pr__res_high_po w=0.69 l=168.49
XRL2 VDD D1PL VSS sky130_fd_pr__res_high_po w=0.69 l=168.49

* second stage
XML4 D2NL D1PL S2L VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XML5 D2PL D1NL S2L VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XML6 S2L NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRL3 VDD D2NL VSS sky130_fd_pr__res_high_po w=0.35 l=59.25
XRL4 VDD D2PL VSS sky130_fd_pr__res_high_po w=0.35 l=59.25

* output stage
XML7 YL D2NL S3L VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8 XL D2PL S3L VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML9 S3L NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML10 YL YL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML11 XL YL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML12 SETL XL VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML13 SETL NB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML14 XL LOOP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML15 SETL LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* flag latch
XML16 QBL SETL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML17 QBL QL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML18 UL1 SETL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML19 QBL QL UL1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML20 QL CLEAR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML21 QL LOOPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML22 QL QBL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML23 UL2 CLEAR VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML24 UL3 LOOPB UL2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML25 QL QBL UL3 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML26 QNL QL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML27 QNL QL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML28 LOW QNL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML29 LOW QNL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends agc_det
