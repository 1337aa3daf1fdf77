Signalgain wake-up

.include $ROOT/cells/signalgain_analog.spice
* Run the gain controller's netlist in Icarus through d_cosim. Its kit cells as
* transistors made a 2 us whole-circuit run about eight times slower, which this
* bench at every corner can't carry. The power bench runs them as transistors.
.include $ROOT/build/agc_ctrl/signalgain_cosim.spice

* Use Gear integration, as in the agc bench. With the controller in Icarus only the
* sequencer's cells are transistors, and at the default tolerance with KLU they
* gave the same count and release at half the step.
.param maxstep=2n tol=1e-3
.csparam maxstep={maxstep}
.csparam vsupply={vdd}
.options method=gear reltol={tol} klu

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Vctrl vctrl 0 0.2
Vagc agc 0 0
Vhold hold 0 0

* enable after a power-down, clock from the system
Ven en 0 pwl(0 0 1.013u 0 1.014u {vdd})
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* 15 mV input offset, then a 10 MHz tone from 31.2 us
Vip ip 0 sin(0.9075 1m 10e6 31.2u)
Vin in 0 sin(0.8925 -1m 10e6 31.2u)
Rsp ip inp 100
Rsn in inn 100

* device and ADC load, in VCTRL mode
X1 vdd 0 inp inn vctrl outp outn ib en clk ready agc hold
+ gain0 gain1 gain2 gain3 gain4 gain5 gain6 gain7 signalgain_cosim
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save outp outn ready x1.fast x1.xseq.count_0_ x1.xseq.count_1_ x1.xseq.count_2_ x1.xseq.count_3_ x1.xagc.cosim_loaded

* link the controller's image into the run folder, where the wrapper names it
shell ln -sf $ROOT/build/agc_ctrl/agc_ctrl.vvp agc_ctrl.vvp
tran 1n 32.5u 0 $&maxstep

* check that the controller ran
set cosim_flag = x1.xagc.cosim_loaded
source $ROOT/benches/cosim_check.ngs

* log the count before each clock edge
let half = vsupply / 2
let count_start = 0.9u
let count_stop = 3.5u
source $ROOT/benches/count_sequence.ngs

* settling against the final value
let outd = v(outp) - v(outn)
meas tran final avg outd from=30.9u to=31.0u
let error = abs(outd - final)
meas tran worst max error from=3.014u to=31.0u
let settle_mv = worst * 1000
let final_mv = final * 1000
echo "settle_mv = $&settle_mv"
echo "final_mv = $&final_mv"

* Preset the release edges, so a measure that finds none leaves zero.
let fast_fall = 0
let ready_rise = 0
meas tran fast_fall when v(x1.fast)=half fall=1
meas tran ready_rise when v(ready)=half rise=1

* Print the release and the gain only once the loop is released.
if fast_fall gt 0 and ready_rise gt 0
  let release_us = (fast_fall - 1.0135u) * 1e6
  echo "release_us = $&release_us"
  meas tran swing pp outd from=32.0u to=32.5u
  let gain_db = 20 * log10(swing / 4m)
  echo "gain_db = $&gain_db"
else
  echo "error: FAST has not fallen or READY has not risen"
end

* keep the waveform for the datasheet
linearize outp outn ready x1.fast
wrdata wake_wave.txt v(outp)-v(outn) v(ready) v(x1.fast)
.endc

.end
