Post amplifier gain

.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/out_buffer.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref nbias 20u
Ven en 0 {vdd}
XBIAS vdd 0 nbias en pbias bias_gen

* differential source at the vga_stage output common mode, 100 ohm per side
Vip ip 0 dc {vdd - 0.4} ac 0.5
Vin in 0 dc {vdd - 0.4} ac 0.5 180
Rsp ip inp 100
Rsn in inn 100

* device and next-stage load
X1 vdd 0 inp inn outp outn nbias post_amp
XBUF vdd 0 outp outn bufp bufn nbias out_buffer
Cbp bufp 0 2p
Cbn bufn 0 2p

.control
set num_threads=1
save outp outn
ac lin 1 1e6 1e6
let gain = db(v(outp) - v(outn))
let gain_db = mean(gain)
echo "gain_db = $&gain_db"
.endc

.end
