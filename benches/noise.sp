Signalgain input noise

.include $ROOT/cells/signalgain_analog.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ib vref ib 20u
Ven en 0 {vdd}
Vfast fast 0 0
Vctrl vctrl 0 0.2

* differential source, 100 ohm per side left noiseless
Vd d 0 dc 0 ac 1
Eip ip 0 vol='0.9 + 0.5*v(d)'
Ein in 0 vol='0.9 - 0.5*v(d)'
Rsp ip inp 100 noisy=0
Rsn in inn 100 noisy=0

* device and ADC load
X1 vdd 0 inp inn vctrl outp outn ib en fast signalgain_analog
Clp outp 0 2p
Cln outn 0 2p

.control
set num_threads=1

* noise at 10 MHz
noise v(outp,outn) Vd lin 1 10e6 10e6 1
setplot noise1
let noise_nv = mean(inoise_spectrum) * 1e9
echo "noise_nv = $&noise_nv"

* input-referred share of every resistor, in pairs and groups
let gain = mean(onoise_spectrum) / mean(inoise_spectrum)
let rload_vga_nv = sqrt(mean(onoise_r.x1.xvga.xrlp.rsky130_fd_pr__res_generic_po)^2 + mean(onoise_r.x1.xvga.xrln.rsky130_fd_pr__res_generic_po)^2) / gain * 1e9
let rload_post_nv = sqrt(mean(onoise_r.x1.xpost.xrlp.rsky130_fd_pr__res_generic_po)^2 + mean(onoise_r.x1.xpost.xrln.rsky130_fd_pr__res_generic_po)^2) / gain * 1e9
let rdegen_nv = mean(onoise_r.x1.xdcoc.xrdg.rsky130_fd_pr__res_generic_po) / gain * 1e9
let rcomp_nv = sqrt(mean(onoise_r.x1.xdcoc.xrzp.rsky130_fd_pr__res_generic_po)^2 + mean(onoise_r.x1.xdcoc.xrzn.rsky130_fd_pr__res_generic_po)^2 + mean(onoise_r.x1.xdcoc.xrj.rsky130_fd_pr__res_generic_po)^2) / gain * 1e9
let rint_nv = sqrt(mean(onoise_r.x1.xdcoc.xrip.rbody)^2 + mean(onoise_r.x1.xdcoc.xrip.rhead)^2 + mean(onoise_r.x1.xdcoc.xrin.rbody)^2 + mean(onoise_r.x1.xdcoc.xrin.rhead)^2) / gain * 1e9
let rfast_nv = sqrt(mean(onoise_r.x1.xdcoc.xrfp.rbody)^2 + mean(onoise_r.x1.xdcoc.xrfp.rhead)^2 + mean(onoise_r.x1.xdcoc.xrfn.rbody)^2 + mean(onoise_r.x1.xdcoc.xrfn.rhead)^2) / gain * 1e9
let rota_nv = sqrt(mean(onoise_r.x1.xdcoc.xrl1.rbody)^2 + mean(onoise_r.x1.xdcoc.xrl2.rbody)^2 + mean(onoise_r.x1.xdcoc.xrsp.rbody)^2 + mean(onoise_r.x1.xdcoc.xrsn.rbody)^2 + mean(onoise_r.x1.xdcoc.xrdc.rbody)^2 + mean(onoise_r.x1.xdcoc.xrx.rbody)^2) / gain * 1e9
echo "rload_vga_nv = $&rload_vga_nv"
echo "rload_post_nv = $&rload_post_nv"
echo "rdegen_nv = $&rdegen_nv"
echo "rcomp_nv = $&rcomp_nv"
echo "rint_nv = $&rint_nv"
echo "rfast_nv = $&rfast_nv"
echo "rota_nv = $&rota_nv"
.endc

.end
