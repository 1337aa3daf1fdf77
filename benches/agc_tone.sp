Signalgain gain loop at one tone

.include $ROOT/cells/signalgain_analog.spice
.include $ROOT/build/logic/signalgain_all_cosim.spice

* Use the agc bench's solver settings, which its convergence run checked.
.param maxstep=2n tol=1e-3
.csparam maxstep={maxstep}
.csparam vsupply={vdd}
.options method=gear reltol={tol} klu

* tone from READY to the end
.param tone=2e6 level=50m start=2.7u stop=18u
.csparam tone={tone}
.csparam start={start}
.csparam stop={stop}

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Vctrl vctrl 0 1.2

* loop mode selected before EN rises, clock from the system
Vagc agc 0 {vdd}
Vhold hold 0 0
Ven en 0 pwl(0 0 1.013u 0 1.014u {vdd})
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* 15 mV input offset and the tone, on at a zero crossing
Vip ip 0 sin(0.9075 {level} {tone} {start})
Vin in 0 sin(0.8925 {-level} {tone} {start})
Rsp ip inp 100
Rsn in inn 100

* device and ADC load
X1 vdd 0 inp inn vctrl outp outn ib en clk ready agc hold
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 signalgain_all_cosim
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save outp outn ready gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 x1.xlogic.cosim_loaded

* link the logic's image into the run folder, where the wrapper names it
shell ln -sf $ROOT/build/logic/signalgain_logic.vvp signalgain_logic.vvp
tran 1n $&stop 0 $&maxstep

* check that the logic ran
set cosim_flag = x1.xlogic.cosim_loaded
source $ROOT/benches/cosim_check.ngs

* check that the offset loop released the controller
let half = vsupply / 2
let ready_rise = 0
meas tran ready_rise when v(ready)=half rise=1
if ready_rise = 0
  echo "error: READY has not risen"
  quit 1
end

* write the output and the code for the loop's figures
echo "$&tone $&start $&stop" > agc_times.txt
linearize outp outn ready gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
let outd = v(outp) - v(outn)
set wr_singlescale
wrdata agc_wave.txt outd ready gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7
.endc

.end
