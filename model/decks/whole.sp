Model comparison: whole circuit gain against control

.include $ROOT/cells/signalgain_analog.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 0.2

* differential source, 100 ohm per side
Vip ip 0 dc 0.9 ac 0.5
Vin in 0 dc 0.9 ac 0.5 180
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

* step the control 0.2 to 1.2 V by 25 mV, gain at 1 MHz
echo "* vctrl gain_db" > whole.txt
let step = 0
while step <= 40
  let vc = 0.2 + 0.025 * step
  alter vctrl dc = $&vc
  ac lin 1 1e6 1e6
  let gain = mean(db(v(outp) - v(outn)))
  echo "$&vc $&gain" >> whole.txt
  let step = step + 1
end
.endc

.end
