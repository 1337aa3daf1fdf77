Signalgain input noise

.include $ROOT/cells/signalgain_analog.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 0.2

* differential source, 100 ohm per side left noiseless
Vd d 0 dc 0 ac 1
Eip ip 0 vol='0.9 + 0.5*v(d)'
Ein in 0 vol='0.9 - 0.5*v(d)'
Rsp ip inp 100 noisy=0
Rsn in inn 100 noisy=0

* device and ADC load, in VCTRL mode with the gain loop off
X1 vdd 0 inp inn vctrl outp outn ib en fast 0 0 high low
+ 0 0 0 0 0 0 0 0 signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1

* noise at 10 MHz
noise v(outp,outn) Vd lin 1 10e6 10e6 1
setplot noise1
let noise_nv = mean(inoise_spectrum) * 1e9
echo "noise_nv = $&noise_nv"

* keep every device's share for the resistor groups
set filetype=ascii
write noise_parts.raw all

* input noise against frequency for the datasheet
noise v(outp,outn) Vd dec 10 1e3 1e9
* Read the spectrum plot by name. The sweep leaves the integrated noise plot current.
setplot noise2
wrdata noise_curve.txt inoise_spectrum
.endc

.end
