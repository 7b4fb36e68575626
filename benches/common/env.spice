* Supplies, ground bond, aggressor, clock and reset shared by every bench

* supplies
* tb_supply sets supply_ripple after this include to put its tone on vdd.
.param supply_ripple = 0
Vvdd vdd 0 DC {vdd} SIN({vdd} {supply_ripple} {6.67e6 / 4 + 5e3})
Vvddd vddd 0 {vddd}

* ground bond
Lbond vss bond 2n
Rbond bond 0 0.5

* aggressor
* Its supply passes through Vaggressor_supply, so a bench can take the
* aggressor's share out of the vddd current.
.include $ROOT/build/bench/aggressor_pwl.spice
Raggressor_drive aggressor_drive aggressor_in 50
Vaggressor_supply vddd aggressor_vddd 0
Xaggressor aggressor_in vss vss aggressor_vddd aggressor_vddd aggressor_out sky130_fd_sc_hd__buf_16
Caggressor aggressor_out vss 2p

* clock and reset
* The first clk4x edge is centred at 0.5 ns, as scripts/aggressor_pwl.tcl assumes.
.param clk4x_period = {1 / 26.68e6}
Vclk4x clk4x_source 0 PULSE(0 {vddd} 0 1n 1n {clk4x_period / 2 - 1n} {clk4x_period})
Rclk4x clk4x_source clk4x 50
Vrst_n rst_n_source 0 PWL(0 0 100n 0 101n {vddd})
Rrst_n rst_n_source rst_n 50
