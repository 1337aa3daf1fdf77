Model block: one finger of the gain stage pairs

* drain at the stage output common mode
Vg g 0 0.6
Vs s 0 0.3
Vd d 0 {vd_pair}

XM d g s 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33

.control
set num_threads=1

* sweep the gate at each source voltage
dc vg 0 1.8 0.01 vs 0.1 0.9 0.2
wrdata device.txt -i(vd)
.endc

.end
