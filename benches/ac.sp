Signalgain gain and bandwidth

.include $ROOT/cells/signalgain_analog.spice
.param vc=0.2 cm_spread=0
.csparam cm_spread={cm_spread}

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 {vc}

* differential source, 100 ohm per side
* The maximum gain is taken cm_spread below the 0.9 V common mode and the
* minimum gain cm_spread above it, the two ends of the gain window.
Vip ip 0 dc {0.9 - cm_spread} ac 0.5
Vin in 0 dc {0.9 - cm_spread} ac 0.5 180
Rsp ip inp 100
Rsn in inn 100

* device and ADC load, in VCTRL mode with the gain loop off
X1 vdd 0 inp inn vctrl outp outn ib en fast 0 0 high low
+ 0 0 0 0 0 0 0 0 signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save outp outn

* sweep at maximum gain
ac dec 40 100 3e9
let gain = db(v(outp) - v(outn))
meas ac gain_max_db find gain at=1e6
let peak = vecmax(gain)
let edge = peak - 3
meas ac bw_hz when gain=edge fall=last
meas ac hpf_hz when gain=edge rise=1
let bw_mhz = bw_hz / 1e6
let hpf_khz = hpf_hz / 1e3
echo "bw_mhz = $&bw_mhz"
echo "hpf_khz = $&hpf_khz"
wrdata ac_max.txt gain

* sweep at minimum gain
alter vctrl dc = 1.2
let cm_high = 0.9 + cm_spread
alter vip dc = $&cm_high
alter vin dc = $&cm_high
ac dec 40 100 3e9
let gain = db(v(outp) - v(outn))
meas ac gain_min_db find gain at=1e6
wrdata ac_min.txt gain
.endc

.end
