Signalgain third harmonic

.include $ROOT/cells/signalgain_analog.spice
.param amp=1m gain_set=99 vc=0.2
.csparam gain_set={gain_set}

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 {vc}

* differential 10 MHz tone, 100 ohm per side
Vip ip 0 dc 0.9 ac 0.5 sin(0.9 {amp} 10e6)
Vin in 0 dc 0.9 ac 0.5 180 sin(0.9 {-amp} 10e6)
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
let low = 0.2
let high = 1.2
let control = 0.2
let step = 0

* Lower the gain to gain_set dB at 10 MHz by bisection on the control.
* Where the maximum gain is below gain_set, the control stays at 0.2 V.
ac lin 1 10e6 10e6
let gain = mean(db(v(outp) - v(outn)))
if gain > gain_set
  while step < 16
    let control = (low + high) / 2
    alter vctrl dc = $&control
    ac lin 1 10e6 10e6
    let gain = mean(db(v(outp) - v(outn)))
    if gain > gain_set
      let low = control
    else
      let high = control
    end
    let step = step + 1
  end
  let control = (low + high) / 2
  alter vctrl dc = $&control
  alterparam vc = $&control
  echo "vctrl_set = $&control"
end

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
