Signalgain wake-up

.include $ROOT/cells/signalgain_analog.spice
.include $ROOT/cells/signalgain.spice

* Use Gear integration, as the trapezoidal rule loses the state of the
* kit's flip-flops at clock edges.
.options method=gear

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Vctrl vctrl 0 0.2

* enable after a power-down, clock from the system
Ven en 0 pwl(0 0 1.013u 0 1.014u {vdd})
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* 15 mV input offset, then a 10 MHz tone from 31.2 us
Vip ip 0 sin(0.9075 1m 10e6 31.2u)
Vin in 0 sin(0.8925 -1m 10e6 31.2u)
Rsp ip inp 100
Rsn in inn 100

* device and ADC load
X1 vdd 0 inp inn vctrl outp outn ib en clk ready signalgain
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save outp outn ready x1.fast
tran 1n 32.5u 0 2n

* settling against the final value
let outd = v(outp) - v(outn)
meas tran final avg outd from=30.9u to=31.0u
let error = abs(outd - final)
meas tran worst max error from=3.014u to=31.0u
meas tran release when v(x1.fast)=0.9 fall=1
let settle_mv = worst * 1000
let final_mv = final * 1000
let release_us = (release - 1.0135u) * 1e6
echo "settle_mv = $&settle_mv"
echo "final_mv = $&final_mv"
echo "release_us = $&release_us"

* gain of the tone
meas tran swing pp outd from=32.0u to=32.5u
let gain_db = 20 * log10(swing / 4m)
echo "gain_db = $&gain_db"
.endc

.end
