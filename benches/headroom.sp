Signalgain headroom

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
set width=1000
echo "" > headroom.txt

* output common mode at maximum gain
op
let cm_out_v = (v(outp) + v(outn)) / 2
echo "cm_out_v = $&cm_out_v"

* device tables at both ends of the control range
foreach control 0.2 1.2
  alter vctrl dc = $control
  op
  echo "point $control 0.9" >> headroom.txt
  show m : id vds vdsat >> headroom.txt
end

* input common mode from 0.5 to 1.6 V at maximum gain
* Keep the loop vectors in the constant plot, which every operating point sees.
alter vctrl dc = 0.2
setplot const
let step = 0
let common = 0
while step <= 44
  let common = 0.5 + 0.025 * step
  alter vip dc = $&common
  alter vin dc = $&common
  op
  echo "point 0.2 $&common" >> headroom.txt
  show m : id vds vdsat >> headroom.txt
  let step = step + 1
end
.endc

.end
