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

* top-level routing, from the drawn top
* Each value is the net's capacitance in the extracted top (signoff extract
* signoff/signalgain_analog.toml signalgain_analog) less that of its blocks' own
* extractions, with coupling to other nets lumped to VSS. LVS reads a copy without them.
CWINP INP VSS 12.5f
CWINN INN VSS 14.8f
CWVP VP VSS 47.9f
CWVN VN VSS 53.4f
CWAP AP VSS 6.2f
CWAN AN VSS 6.5f
CWOUTP OUTP VSS 112.2f
CWOUTN OUTN VSS 118.8f
CWVCTRL VCTRL VSS 5.4f
CWVG VG VSS 14.7f
CWIBIAS IBIAS VSS 82.0f
CWPBIAS PBIAS VSS 32.7f
CWEN EN VSS 36.2f
CWFAST FAST VSS 27.7f
CWLOOP LOOP VSS 40.8f
CWCLEAR CLEAR VSS 42.7f
CWHIGH HIGH VSS 34.2f
CWLOW LOW VSS 41.2f
CWGAIN0 GAIN_0_ VSS 5.3f
CWGAIN1 GAIN_1_ VSS 5.1f
CWGAIN2 GAIN_2_ VSS 5.1f
CWGAIN3 GAIN_3_ VSS 5.1f
CWGAIN4 GAIN_4_ VSS 5.1f
CWGAIN5 GAIN_5_ VSS 5.1f
CWGAIN6 GAIN_6_ VSS 5.3f
CWGAIN7 GAIN_7_ VSS 5.8f

.ends signalgain_analog
