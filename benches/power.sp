Signalgain supply power

.include $ROOT/cells/signalgain_analog.spice
.include $ROOT/cells/signalgain.spice

* Use Gear integration and a tight tolerance. The kit's flip-flops have almost no
* capacitance on their storage nodes, and with the defaults the count depended on
* the time step.
.param maxstep=5n tol=1e-4 agc=0 enabled=1
.csparam agc={agc}
.csparam maxstep={maxstep}
.csparam vsupply={vdd}
.options method=gear reltol={tol}

* supplies and bias, IBIAS from its own source
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Vctrl vctrl 0 0.2

* mode select, held from before EN rises
Vagc agc 0 {agc * vdd}
Vhold hold 0 0

* enable after 0.5 us, clock from the system
Ven en 0 pwl(0 0 0.5u 0 0.501u {vdd * enabled})
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* balanced source, 100 ohm per side
Vip ip 0 0.9
Vin in 0 0.9
Rsp ip inp 100
Rsn in inn 100

* device and ADC load, in VCTRL mode
X1 vdd 0 inp inn vctrl outp outn ib en clk ready agc hold
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 signalgain
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save vdd vdd#branch ready x1.fast x1.loop x1.xseq.count_0_ x1.xseq.count_1_ x1.xseq.count_2_ x1.xseq.count_3_

tran 1n 4.5u 0 $&maxstep

* log the count before each clock edge
let half = vsupply / 2
let count_start = 0.4u
let count_stop = 3u
source $ROOT/benches/count_sequence.ngs

* Preset the release edges, so a measure that finds none leaves zero.
let fast_fall = 0
let ready_rise = 0
meas tran fast_fall when v(x1.fast)=half fall=1
meas tran ready_rise when v(ready)=half rise=1
if fast_fall gt 0 and ready_rise gt 0
  let release_us = (fast_fall - 0.5005u) * 1e6
  echo "release_us = $&release_us"
else
  echo "error: FAST has not fallen or READY has not risen"
end

* check the mode that the controller latched
meas tran loop_level find v(x1.loop) at=3.5u
let loop_on = loop_level gt half
let mode_right = loop_on eq (agc gt 0.5)

* average over whole clock periods
let supply = -i(vdd)
meas tran active avg supply from=3u to=4u
meas tran supply_volts avg v(vdd) from=3u to=4u
let active_mw = active * supply_volts * 1000
if mode_right
  echo "active_mw = $&active_mw"
else
  echo "error: LOOP is $&loop_level V with agc = $&agc"
end
* Take the power-down current in VCTRL mode from a second run that starts
* powered down, with CLK running. After an active run the followers charge
* the 2 pF loads for about 10 us, so this start reaches the same state
* without simulating that drift.
if agc = 0
  alterparam enabled=0
  reset
  tran 1n 2.5u 0 $&maxstep
  let supply = -i(vdd)
  meas tran pd_ready max v(ready) from=0.45u to=2.45u
  meas tran idle avg supply from=0.45u to=2.45u
  meas tran idle_late avg supply from=1.45u to=2.45u
  let pd_ua = idle * 1e6
  let pd_late_ua = idle_late * 1e6
  echo "pd_late_ua = $&pd_late_ua"
  if pd_ready lt vsupply / 2
    echo "pd_ua = $&pd_ua"
  else
    echo "error: READY is high while EN is low"
  end
end
.endc

.end
