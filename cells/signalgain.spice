* Signalgain top

.subckt signalgain VDD VSS INP INN VCTRL OUTP OUTN IBIAS EN CLK READY

XANALOG VDD VSS INP INN VCTRL OUTP OUTN IBIAS EN FAST signalgain_analog
XSEQ VDD VSS CLK EN FAST READY wake_seq

* estimated wire loads
CWCLK CLK VSS 10f
CWREADY READY VSS 10f

.ends signalgain
