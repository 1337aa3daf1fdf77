Gain DAC alone

* Solve each code tightly, as one code moves the output by about 3 mV.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.csparam vsupply={vdd}

* supply and mode
Vdd vdd 0 {vdd}
Vloop loop 0 {vdd}
Vctrl vctrl 0 1.2

* code bits, driven by the control block
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Vb6 b6 0 0
Vb7 b7 0 0

* DAC with the steering gates' load
X1 vdd 0 b0 b1 b2 b3 b4 b5 b6 b7 loop vctrl vg gain_dac
Cg vg 0 1p

.control
set num_threads=1
let high = vsupply
let code = 0
let level = 0
let previous = 0
let least = 1

* step the code 0 to 255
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
  op
  let solved = v(vg)
  set output = "$&solved"
  setplot const
  if code = 0
    let first = $output
  else
    let rise = $output - previous
    if rise < least
      let least = rise
    end
  end
  let previous = $output
  let code = code + 1
end

* span and least step
let code0_v = first
let code255_v = previous
let min_step_mv = least * 1000
echo "code0_v = $&code0_v"
echo "code255_v = $&code255_v"
echo "min_step_mv = $&min_step_mv"
.endc

.end
