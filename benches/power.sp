Signalgain supply power

.include $ROOT/cells/signalgain_analog.spice
.include $ROOT/cells/signalgain.spice

* Use Gear integration, as the trapezoidal rule loses the state of the
* kit's flip-flops at clock edges.
.options method=gear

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
save vdd vdd#branch ready
tran 1n 26.5u 0 5n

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
