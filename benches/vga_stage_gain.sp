Variable-gain stage gain at maximum

.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/post_amp.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref nbias 20u
Ven en 0 {vdd}
Vctrl vctrl 0 0.2

* differential source, 100 ohm per side
Vip ip 0 dc 0.9 ac 0.5
Vin in 0 dc 0.9 ac 0.5 180
Rsp ip inp 100
Rsn in inn 100

* stage, loaded by the next stage
X1 vdd 0 inp inn vctrl outp outn nbias vga_stage
X2 vdd 0 outp outn ap an nbias post_amp
Xbias vdd 0 nbias en pbias bias_gen

.control
set num_threads=1
save outp outn

* point at 1 MHz
ac lin 1 1e6 1e6
let gain = db(v(outp) - v(outn))
let gain_db = mean(gain)
echo "gain_db = $&gain_db"
.endc

.end
