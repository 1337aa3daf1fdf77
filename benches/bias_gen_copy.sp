Bias generator copies

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref nbias 20u
Ven en 0 {vdd}
X1 vdd 0 nbias en pbias bias_gen

* next stage: the offset OTA's tail copy and one NMOS unit, drains at mid-supply
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMN sink nbias 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Vtail tail 0 {vdd / 2}
Vsink sink 0 {vdd / 2}

.control
set num_threads=1
op
let pmos_ua = i(vtail) * 1e6
let nmos_ua = -i(vsink) * 1e6
echo "pmos_ua = $&pmos_ua"
echo "nmos_ua = $&nmos_ua"

* power-down leaves no current in the copies
alter ven dc = 0
op
let off_na = (abs(i(vtail)) + abs(i(vsink))) * 1e9
echo "off_na = $&off_na"
.endc

.end
