Model block: bias generator alone

* supplies and bench current
Vdd vdd 0 {vdd}
Ib vdd ib 20u
Ven en 0 {vdd}

XB vdd 0 ib en pb bias_gen

.control
op
echo "vnbias $&v(ib)" > bias.txt
echo "vpbias $&v(pb)" >> bias.txt
.endc

.end
