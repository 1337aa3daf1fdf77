* Signalgain top

.subckt signalgain VDD VSS INP INN VCTRL OUTP OUTN IBIAS EN CLK READY AGC HOLD
+ GAIN_0_ GAIN_1_ GAIN_2_ GAIN_3_ GAIN_4_ GAIN_5_ GAIN_6_ GAIN_7_

XANALOG VDD VSS INP INN VCTRL OUTP OUTN IBIAS EN SETTLE LOOP CLEAR HIGH LOW
+ GAIN_0_ GAIN_1_ GAIN_2_ GAIN_3_ GAIN_4_ GAIN_5_ GAIN_6_ GAIN_7_ signalgain_analog
XSEQ VDD VSS CLK EN FAST READY wake_seq
XAGC VDD VSS CLK EN READY FAST AGC HOLD HIGH LOW GAIN_0_ GAIN_1_ GAIN_2_ GAIN_3_ GAIN_4_ GAIN_5_ GAIN_6_ GAIN_7_
+ CLEAR LOOP SETTLE agc_ctrl

* logic pins' runs to the macro edge, drawn in the macro but not extracted, so estimated
CWCLK CLK VSS 10f
CWREADY READY VSS 10f
CWAGC AGC VSS 10f
CWHOLD HOLD VSS 10f

.ends signalgain
