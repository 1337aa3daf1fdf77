Model block: gain stage alone

* supplies, bias and input common mode
Vdd vdd 0 {vdd}
Vnb nb 0 {vnbias}
Vip inp 0 dc {vcm_in} ac 0.5
Vin inn 0 dc {vcm_in} ac 0.5 180
Vc vc 0 0.2

XV vdd 0 inp inn vc outp outn nb vga_stage

* probe current into the outputs, zero at DC
Iop outp 0 dc 0 ac 0
Ion outn 0 dc 0 ac 0

.control
set num_threads=1

* tail current against the tail voltage
dc vc 0.2 1.2 0.025
let tail_current = -i(vdd)
wrdata vga_tail.txt v(xv.tail) tail_current v(outp)

* operating point at maximum gain
alter vc dc = 0.2
op
echo "tail_current $&i(vdd)" > vga_op.txt
echo "tail_voltage $&v(xv.tail)" >> vga_op.txt
echo "output_cm $&v(outp)" >> vga_op.txt

* gain and input admittance at 1, 10 and 100 MHz
ac dec 1 1e6 100e6
wrdata vga_forward.txt v(outp)-v(outn) i(vip)

* output admittance, differential
alter vip ac = 0
alter vin ac = 0
alter iop ac = 0.5
alter ion ac = -0.5
ac dec 1 1e6 100e6
wrdata vga_output.txt v(outp)-v(outn)

* output noise at 10 MHz
alter iop ac = 0
alter ion ac = 0
alter vip ac = 0.5
alter vin ac = -0.5
noise v(outp,outn) vip lin 1 10e6 10e6

let output_noise = mean(onoise_spectrum)
echo "output_noise $&output_noise" > vga_noise.txt
.endc

.end
