Offset loop transconductance at 10 kHz

.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/vga_stage.spice
.include $ROOT/cells/post_amp.spice
.include $ROOT/cells/out_buffer.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref nbias 20u
Ven en 0 {vdd}
Vfast fast 0 0
XBIAS vdd 0 nbias en pbias bias_gen

* gain stage at maximum gain, quiet inputs, its outputs carry the injection
Vip inp 0 0.9
Vin inn 0 0.9
Vctrl vctrl 0 0.2
XVGA vdd 0 inp inn vctrl vp vn nbias vga_stage
Vmp vp injp 0
Vmn vn injn 0

* Take the sense common mode from the post amplifier and buffer at the gain
* stage's outputs, so each corner runs at its own output level.
XPOST vdd 0 vp vn ap an nbias post_amp
XBUF vdd 0 ap an outp outn nbias out_buffer
Bcm senscm 0 v = (v(outp) + v(outn)) / 2
Vsp sensp senscm dc 0 ac 0.5
Vsn sensn senscm dc 0 ac 0.5 180

* block under test
X1 vdd 0 sensp sensn injp injn fast en nbias pbias dcoc

.control
set num_threads=1
save sensp sensn vmp#branch vmn#branch

* point at 10 kHz
ac lin 1 10e3 10e3
let current = i(vmp) - i(vmn)
let drive = v(sensp) - v(sensn)
let gm = abs(current / drive)
let gm_ms = mean(gm) * 1000
echo "gm_ms = $&gm_ms"
.endc

.end
