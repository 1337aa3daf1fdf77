* Behavioural stand-in for the analog top

.subckt signalgain_analog VDD VSS INP INN VCTRL OUTP OUTN IBIAS EN FAST LOOP CLEAR HIGH LOW
+ GAIN_0_ GAIN_1_ GAIN_2_ GAIN_3_ GAIN_4_ GAIN_5_ GAIN_6_ GAIN_7_
* pin loads
RBIAS IBIAS VSS 10k
RINP INP VSS 1meg
RINN INN VSS 1meg

* first stage and its pole
R1P VDD VP 800
R1N VDD VN 800
C1P VP VSS {stage_capacitance}
C1N VN VSS {stage_capacitance}
IVP VP VSS 357.5u
IVN VN VSS 357.5u

* output stage
EOP OPI VSS vol='0.65 + 1.8*(v(vp)-v(vn))'
EON ONI VSS vol='0.65 - 1.8*(v(vp)-v(vn))'
ROP OPI OUTP 300
RON ONI OUTN 300

* offset loop
{instance} VDD VSS OUTP OUTN VP VN FAST EN dcoc_standin
.ends

.subckt dcoc_standin VDD VSS SENSP SENSN INJP INJN FAST EN
* integrator input branches, lower in the fast mode
RIP SENSP AP 460k
RIN SENSN AN 460k
BFP SENSP AP I='(v(sensp)-v(ap))/{fast_resistance}*(v(fast) > 0.9 ? 1 : 0)'
BFN SENSN AN I='(v(sensn)-v(an))/{fast_resistance}*(v(fast) > 0.9 ? 1 : 0)'

* integrator
CP AP GN 10p
CN AN GP 10p
EGP GP VSS vol='v(ocm) + {integrator_gain}*(v(ap)-v(an))/2'
EGN GN VSS vol='v(ocm) - {integrator_gain}*(v(ap)-v(an))/2'

* injection into the first stage
BINJP INJP VSS I='80u + {injection_gm}*(v(gp)-v(gn))/2'
BINJN INJN VSS I='80u - {injection_gm}*(v(gp)-v(gn))/2'

* common-mode sense and break resistor
RSP GP CM 1meg
RSN GN CM 1meg
RJ CM CMG 100

* Switch one pole capacitor in for each mode, through 1 ohm, so that either mode can be
* made the worse one.
ECF CFI VSS vol='v(cmg)'
RPOLE CFI CMF 1k
BCS CMF CS I='(v(cmf)-v(cs))*(v(fast) > 0.9 ? 0 : 1)'
RCS CS VSS 1e12
CCS CS VSS {slow_capacitance}
BCF CMF CF I='(v(cmf)-v(cf))*(v(fast) > 0.9 ? 1 : 0)'
RCF CF VSS 1e12
CCF CF VSS {fast_capacitance}

* common-mode amplifier
BOCM VSS OCM I='{common_gm}*(0.9 - v(cmf))'
COCM OCM VSS 1p
ROCM OCM VSS 1e9
.ends
