Signalgain gain against loop code

.include $ROOT/cells/signalgain_analog.spice

* tight tolerances, as the flat region moves by micro-dB per code
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.param code_step=1
.csparam vsupply={vdd}
.csparam step={code_step}

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0

* Hold the VCTRL pin at its minimum-gain end, so a pass gate that leaks in loop
* mode shows as lost gain at code 0.
Vctrl vctrl 0 1.2

* loop mode, with the code driven bit by bit
Vloop loop 0 {vdd}
Vclear clear 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0

* differential source, 100 ohm per side
Vip ip 0 dc 0.9 ac 0.5
Vin in 0 dc 0.9 ac 0.5 180
Rsp ip inp 100
Rsn in inn 100

* device and ADC load
X1 vdd 0 inp inn vctrl outp outn ib en fast loop clear high low
+ b0 b1 b2 b3 b4 b5 b6 b7 signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save outp outn
let high = vsupply
let code = 0
let level = 0

* step the code 0 to 255, or only its ends with code_step=255
* A .csparam arrives a few ulp off, so each code is rounded to a whole number.
* echo keeps six digits, so each gain is written relative to code 0
while code <= 255
  let level = (code - 2 * floor(code / 2)) * high
  alter vb0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * high
  alter vb1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * high
  alter vb2 dc = $&level
  let level = (floor(code / 8) - 2 * floor(code / 16)) * high
  alter vb3 dc = $&level
  let level = (floor(code / 16) - 2 * floor(code / 32)) * high
  alter vb4 dc = $&level
  let level = (floor(code / 32) - 2 * floor(code / 64)) * high
  alter vb5 dc = $&level
  let level = (floor(code / 64) - 2 * floor(code / 128)) * high
  alter vb6 dc = $&level
  let level = floor(code / 128) * high
  alter vb7 dc = $&level
  ac lin 1 1e6 1e6
  let gain = mean(db(v(outp) - v(outn)))
  if code = 0
    set first = "$&gain"
    echo "gain_first_db = $&gain"
    echo "$&gain" > agc_sweep_origin.txt
    echo "$&code 0" > agc_sweep.txt
  else
    let relative = gain - $first
    echo "$&code $&relative" >> agc_sweep.txt
  end
  if code = 255
    echo "gain_last_db = $&gain"
  end
  let code = floor(code + step + 0.5)
end
.endc

.end
