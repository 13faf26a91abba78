lna_wake gate netlist at transistor level, tt, 1.8 V, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/wake/lna_wake.spice

.temp 27
.param vsupply = 1.8
.param tclk = {1 / 26e6}

* Clock edge centres sit 1 ns before the en edge at 200 ns, so en just misses
* a clock edge and the synchronizer takes its longest time.
.param tedge = 199n
.param tdclk = {tedge - 0.5n - 5 * tclk}

Vdd vdd 0 {vsupply}

* Drivers with 100 ohm source resistance and 1 ns edges
Vclk clk_src 0 PULSE(0 {vsupply} {tdclk} 1n 1n {tclk / 2 - 1n} {tclk})
Rclk clk_src clk 100
* rst_n is held low for 100 ns, which clears the flops whatever state the
* operating point leaves them in.
Vrst rst_src 0 PWL(0 0 99.5n 0 100.5n {vsupply})
Rrst rst_src rst_n 100
Ven en_src 0 PWL(0 0 199.5n 0 200.5n {vsupply} 999.5n {vsupply} 1000.5n 0)
Ren en_src en 100

Xwake clk rst_n en bias_en pre rdy vdd 0 lna_wake

* Output loads, a guess at the enable network's gate load
Cbias bias_en 0 20f
Cpre pre 0 20f
Crdy rdy 0 20f

.control
set num_threads=1
option noinit
save clk en rst_n bias_en pre rdy
tran 0.25n 1100n

* Edges
meas tran en_rise when v(en)=0.9 rise=1
meas tran bias_rise when v(bias_en)=0.9 rise=1 td=150n
meas tran pre_rise when v(pre)=0.9 rise=1 td=150n
meas tran pre_fall when v(pre)=0.9 fall=1 td=150n
meas tran rdy_rise when v(rdy)=0.9 rise=1 td=150n
meas tran en_fall when v(en)=0.9 fall=1
meas tran bias_fall when v(bias_en)=0.9 fall=1 td=150n
meas tran rdy_fall when v(rdy)=0.9 fall=1 td=150n

* Levels between the edges
* These windows assume the default PRE_CYCLES of 2 and READY_CYCLES of 4.
meas tran bias_min min v(bias_en) from=210n to=995n
meas tran pre_max_released max v(pre) from=420n to=1050n
meas tran rdy_max_waiting max v(rdy) from=0 to=440n
meas tran rdy_min_ready min v(rdy) from=500n to=995n
meas tran bias_max_off max v(bias_en) from=1010n to=1100n
meas tran rdy_max_off max v(rdy) from=1010n to=1100n

let en_rise_ns = en_rise * 1e9
let bias_rise_ns = bias_rise * 1e9
let pre_rise_ns = pre_rise * 1e9
let pre_fall_ns = pre_fall * 1e9
let rdy_rise_ns = rdy_rise * 1e9
let en_fall_ns = en_fall * 1e9
let bias_fall_ns = bias_fall * 1e9
let rdy_fall_ns = rdy_fall * 1e9

* One print a figure, so that one failed measure hides no other
print en_rise_ns
print bias_rise_ns
print pre_rise_ns
print pre_fall_ns
print rdy_rise_ns
print en_fall_ns
print bias_fall_ns
print rdy_fall_ns
print bias_min
print pre_max_released
print rdy_max_waiting
print rdy_min_ready
print bias_max_off
print rdy_max_off
.endc

.end
