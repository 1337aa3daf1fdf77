Output buffer bandwidth

.include $ROOT/cells/bias_gen.spice
.include $ROOT/cells/post_amp.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref nbias 20u
Ven en 0 {vdd}
XBIAS vdd 0 nbias en pbias bias_gen

* post_amp source at the vga_stage output common mode, 100 ohm per side
Vip ip 0 dc {vdd - 0.4} ac 0.5
Vin in 0 dc {vdd - 0.4} ac 0.5 180
Rsp ip inp 100
Rsn in inn 100
XPOST vdd 0 inp inn ap an nbias post_amp

* device and the ADC's load
X1 vdd 0 ap an outp outn nbias out_buffer
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1
save ap an outp outn
ac dec 40 1e6 10e9

* buffer response against its own input
let gain = db((v(outp) - v(outn)) / (v(ap) - v(an)))
let flat = gain[0]
let edge = flat - 3
meas ac bw_hz when gain = edge fall=1
let bw_mhz = bw_hz / 1e6
echo "flat_db = $&flat"
echo "bw_mhz = $&bw_mhz"
.endc

.end
