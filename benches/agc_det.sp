Signalgain gain-loop detector trips

* Ramp the tone 0.02 dB a period through each threshold in turn, from 0.6 dB
* under its nominal to 0.6 dB over, and jump between the two ramps at a zero
* crossing. The first ramp takes LOW, the second HIGH.
.param vnom={0.2 * vdd / 1.8} step_db=0.02 span_db=1.2
.param rate={step_db / 100n} ramp={span_db / rate}
.param low_start={-1 - span_db / 2} high_start={1 - span_db / 2}
.csparam vsupply={vdd}
.csparam nominal={vnom}
.csparam t_start={200n}
.csparam t_stop={200n + 2 * ramp}

* supplies and bias, IBIAS from a copy of the reference diode
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
XMREF ib ib 0 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Clear once and then hold CLEAR low, so each flag rises once, at its trip.
Vloop loop 0 {vdd}
Vclear clear 0 pwl(0 {vdd} 100n {vdd} 101n 0)

* 10 MHz tone from 200 ns, amplitude in dB against the nominal
Bamp amp 0 V = vnom * pow(10, (time < 200n + ramp ? low_start + rate * max(time - 200n, 0) : high_start + rate * (time - 200n - ramp)) / 20)
Btone tone 0 V = time < 200n ? 0 : v(amp) * sin(6.283185307e7 * (time - 200n))

* follower outputs, 150 ohm each (the out_buffer's at 10 MHz, measured
* 129 to 166 ohm over the corners), with the ADC load
Bp sp 0 V = 0.62 + v(tone) / 2
Bn sn 0 V = 0.62 - v(tone) / 2
Rp sp outp 150
Rn sn outn 150
Clp outp 0 2p
Cln outn 0 2p

X1 vdd 0 outp outn loop clear high low ib agc_det

.control
set num_threads=1
save amp high low
tran 0.1n $&t_stop 0 0.5n
let half = vsupply / 2

* Preset the flag edges, so a measure that finds none leaves zero.
let t_high = 0
let t_low = 0
meas tran t_high when v(high)=half rise=1
meas tran t_low when v(low)=half rise=1

* trip against nominal, and delay from the last peak of the tone
* HIGH fires on the positive peaks, LOW on the negative ones.
if t_high gt t_start
  meas tran a_high find v(amp) at=t_high
  let trip_high_db = 20 * log10(a_high / (nominal * 1.122018))
  let delay_high_ns = (t_high - t_start - 25n - floor((t_high - t_start - 25n) / 100n) * 100n) * 1e9
  echo "trip_high_db = $&trip_high_db"
  echo "delay_high_ns = $&delay_high_ns"
else
  echo "error: HIGH has not risen"
end
if t_low gt t_start
  meas tran a_low find v(amp) at=t_low
  let trip_low_db = 20 * log10(a_low / (nominal / 1.122018))
  let delay_low_ns = (t_low - t_start - 75n - floor((t_low - t_start - 75n) / 100n) * 100n) * 1e9
  echo "trip_low_db = $&trip_low_db"
  echo "delay_low_ns = $&delay_low_ns"
else
  echo "error: LOW has not risen"
end
.endc

.end
