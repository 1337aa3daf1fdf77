Controller co-simulation alone

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/agc_ctrl/agc_ctrl_cosim.spice
.param vdd=1.8

* supply and clock
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* enable, release and loop mode
Ven en 0 pwl(0 0 100n 0 101n {vdd})
Vready ready 0 pwl(0 0 300n 0 301n {vdd})
Vagc agc 0 {vdd}

* controller with its other inputs low
$CONTROLLER

.control
set num_threads=1
save loop clear xagc.cosim_loaded
tran 1n 1.5u

* stop unless the image loaded
set cosim_flag = xagc.cosim_loaded
source $ROOT/benches/cosim_check.ngs

* write LOOP and CLEAR
linearize loop clear
set wr_singlescale
wrdata cosim_run.txt v(loop) v(clear)
.endc

.end
