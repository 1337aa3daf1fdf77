Signalgain output offset

.include $ROOT/cells/signalgain_analog.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 0.2

* balanced source, 100 ohm per side
Vip ip 0 0.9
Vin in 0 0.9
Rsp ip inp 100
Rsn in inn 100

* device and ADC load, in VCTRL mode with the gain loop off
X1 vdd 0 inp inn vctrl outp outn ib en fast 0 0 high low
+ 0 0 0 0 0 0 0 0 signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
op
let offset_mv = (v(outp) - v(outn)) * 1000
echo "offset_mv = $&offset_mv"
.endc

.end
