* Signalgain analog top

.subckt signalgain_analog VDD VSS INP INN VCTRL OUTP OUTN IBIAS EN FAST LOOP CLEAR HIGH LOW
+ GAIN_0_ GAIN_1_ GAIN_2_ GAIN_3_ GAIN_4_ GAIN_5_ GAIN_6_ GAIN_7_

* signal path
XVGA VDD VSS INP INN VG VP VN IBIAS vga_stage
XPOST VDD VSS VP VN AP AN IBIAS post_amp
XBUF VDD VSS AP AN OUTP OUTN IBIAS out_buffer

* offset loop
XDCOC VDD VSS OUTP OUTN VP VN FAST EN IBIAS PBIAS dcoc

* gain loop
XDAC VDD VSS GAIN_0_ GAIN_1_ GAIN_2_ GAIN_3_ GAIN_4_ GAIN_5_ GAIN_6_ GAIN_7_ LOOP VCTRL VG gain_dac
XDET VDD VSS OUTP OUTN LOOP CLEAR HIGH LOW IBIAS agc_det

* bias
XBIAS VDD VSS IBIAS EN PBIAS bias_gen

* estimated loads of the undrawn top-level routing
* VP, VN, AP and AN keep only the run between the drawn blocks, since the
* extracted vga_stage and post_amp carry their own wiring.
CWINP INP VSS 20f
CWINN INN VSS 20f
CWVP VP VSS 10f
CWVN VN VSS 10f
CWAP AP VSS 10f
CWAN AN VSS 10f
CWOUTP OUTP VSS 40f
CWOUTN OUTN VSS 40f
CWVCTRL VCTRL VSS 20f
CWVG VG VSS 20f
CWIBIAS IBIAS VSS 60f
CWPBIAS PBIAS VSS 20f
CWEN EN VSS 15f
CWFAST FAST VSS 15f

.ends signalgain_analog
