lna_wake gate netlist in standby, en low, ff, 1.9 V, 70 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include lna_wake.spice

.temp 70
.param vsupply = 1.9
.param tclk = {1 / 26e6}

* One copy with the 26 MHz clock running and one with it stopped low, each on
* its own supply source so that the two currents are read apart
Vrun vdd_run 0 {vsupply}
Vstop vdd_stop 0 {vsupply}

Vclk clk_src 0 PULSE(0 {vsupply} 10n 1n 1n {tclk / 2 - 1n} {tclk})
Rclk clk_src clk 100
Vhigh rst_n 0 {vsupply}
Vlow en 0 0

Xrun clk rst_n en bias_run pre_run rdy_run vdd_run 0 lna_wake
Xstop 0 rst_n en bias_stop pre_stop rdy_stop vdd_stop 0 lna_wake

Cbias_run bias_run 0 20f
Cpre_run pre_run 0 20f
Crdy_run rdy_run 0 20f
Cbias_stop bias_stop 0 20f
Cpre_stop pre_stop 0 20f
Crdy_stop rdy_stop 0 20f

.control
set num_threads=1
option noinit
save i(Vrun) i(Vstop) clk
tran 0.05n 600n

* Twelve whole clock periods after the start-up has died away
meas tran idd_run avg i(Vrun) from=138.4615n to=600n
meas tran idd_stop avg i(Vstop) from=138.4615n to=600n

let idd_run_ua = -idd_run * 1e6
let idd_stop_ua = -idd_stop * 1e6
print idd_run_ua
print idd_stop_ua
.endc

.end
