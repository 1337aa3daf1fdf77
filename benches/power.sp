Signalgain supply power

.include $ROOT/cells/signalgain_analog.spice
.include $ROOT/cells/signalgain.spice

* Use Gear integration and a tight tolerance. The kit's flip-flops have almost no
* capacitance on their storage nodes, and with the defaults the count depended on
* the time step.
.param maxstep=5n tol=1e-4
.csparam maxstep={maxstep}
.csparam vsupply={vdd}
.options method=gear reltol={tol}

* supplies and bias, IBIAS from its own source
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Vctrl vctrl 0 0.2

* enable for 4 us, then power down with the clock still running
* The outputs drift up for about 10 us after power-down, so the idle
* current is taken 20 us after EN falls.
Ven en 0 pwl(0 0 0.5u 0 0.501u {vdd} 4.5u {vdd} 4.501u 0)
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* balanced source, 100 ohm per side
Vip ip 0 0.9
Vin in 0 0.9
Rsp ip inp 100
Rsn in inn 100

* device and ADC load
X1 vdd 0 inp inn vctrl outp outn ib en clk ready signalgain
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save vdd vdd#branch ready x1.fast x1.xseq.count_0_ x1.xseq.count_1_ x1.xseq.count_2_ x1.xseq.count_3_
tran 1n 26.5u 0 $&maxstep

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

* average over whole clock periods
let supply = -i(vdd)
meas tran active avg supply from=3u to=4u
meas tran idle avg supply from=24.5u to=26.5u
meas tran supply_volts avg v(vdd) from=3u to=4u
let active_mw = active * supply_volts * 1000
let pd_ua = idle * 1e6
echo "active_mw = $&active_mw"
echo "pd_ua = $&pd_ua"
.endc

.end
