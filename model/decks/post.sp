Model block: post-amplifier alone

* supplies and bias
Vdd vdd 0 {vdd}
Vnb nb 0 {vnbias}

* differential input at the gain stage output common mode
Vd d 0 dc 0 ac 1
Eip inp 0 vol='{vcm_stage} + 0.5*v(d)'
Ein inn 0 vol='{vcm_stage} - 0.5*v(d)'

XP vdd 0 inp inn outp outn nb post_amp

* second copy for the output admittance
Vip2 inp2 0 {vcm_stage}
XP2 vdd 0 inp2 inp2 outp2 outn2 nb post_amp
Iop2 outp2 0 dc 0 ac 0.5
Ion2 outn2 0 dc 0 ac -0.5

.control
set num_threads=1

* large-signal curve
dc vd -0.3 0.3 0.002
wrdata post_dc.txt v(outp)-v(outn)

* operating point
op
let supply = -i(vdd) / 2
echo "output_cm $&v(outp)" > post_op.txt
echo "supply_current $&supply" >> post_op.txt

* gain, input and output admittance at 1, 10 and 100 MHz
ac dec 1 1e6 100e6
let input_current = i(eip) - i(ein)
wrdata post_ac.txt v(outp)-v(outn) input_current v(outp2)-v(outn2)

* output noise at 10 MHz
noise v(outp,outn) vd lin 1 10e6 10e6
let output_noise = mean(onoise_spectrum)
echo "output_noise $&output_noise" > post_noise.txt
.endc

.end
