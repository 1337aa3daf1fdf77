Signalgain third harmonic

.include $ROOT/cells/signalgain_analog.spice
.param amp=1m

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 0.2

* differential 10 MHz tone, 100 ohm per side
Vip ip 0 dc 0.9 ac 0.5 sin(0.9 {amp} 10e6)
Vin in 0 dc 0.9 ac 0.5 180 sin(0.9 {-amp} 10e6)
Rsp ip inp 100
Rsn in inn 100

* device and ADC load
X1 vdd 0 inp inn vctrl outp outn ib en fast signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save outp outn

* scale the tone for 400 mVpp differential output
ac lin 1 10e6 10e6
let gain = mean(abs(v(outp) - v(outn)))
let amp = 0.1 / gain
set tone = "$&amp"
alterparam amp = $tone
reset

* record whole periods after the start-up
tran 0.25n 1.2u 0 0.25n

* trim the tone once on the large-signal swing
let outd = v(outp) - v(outn)
meas tran swing pp outd from=0.4u to=1.2u
let amp = $tone * 0.4 / swing
alterparam amp = $&amp
reset
tran 0.25n 1.2u 0 0.25n
wrdata hd3_out.txt v(outp)-v(outn)
.endc

.end
