Model block: offset loop alone

* supplies and bias, fast settle off
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 0
Vnb nb 0 {vnbias}
Vpb pb 0 {vpbias}

* sense inputs at the output common mode, differential step source
Vsd sd 0 dc 0
Esp sensp 0 vol='{vcm_sense} + 0.5*v(sd)'
Esn sensn 0 vol='{vcm_sense} - 0.5*v(sd)'

* injection outputs held at the gain stage common mode through noiseless 1 ohm
Vjp hjp 0 dc {vcm_stage} ac 0
Vjn hjn 0 dc {vcm_stage} ac 0
Rjp hjp injp 1 noisy=0
Rjn hjn injn 1 noisy=0

XD vdd 0 sensp sensn injp injn fast en nb pb dcoc

.control
set num_threads=1

* injection current at rest
op
let injection = (v(hjp) - v(injp) + v(hjn) - v(injn)) / 2
echo "injection_current $&injection" > dcoc_op.txt

* transconductance of the whole loop at DC
dc vsd -2e-6 2e-6 1e-6
let injection_difference = (v(hjp) - v(injp)) - (v(hjn) - v(injn))
wrdata dcoc_dc.txt injection_difference

* output admittance, differential
alter vjp ac = 0.5
alter vjn ac = -0.5
ac dec 1 1e6 100e6
wrdata dcoc_output.txt (v(hjp) - v(injp)) - (v(hjn) - v(injn))

* injected noise current at 10 MHz
alter vjp ac = 0
alter vjn ac = 0
noise v(injp,injn) vjp lin 1 10e6 10e6
let noise_current = mean(onoise_spectrum)
echo "noise_current $&noise_current" > dcoc_noise.txt
.endc

.end
