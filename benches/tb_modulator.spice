eurus-if whole modulator, -6 dBFS tone 5 kHz above fs/4, 400 clocks

.include $ROOT/benches/common/modulator.spice
.include $ROOT/benches/common/states.spice

.control
set num_threads=1

* timing
* The first sample starts (e0) on the fifth rising clk4x edge, two edges
* after reset is released through its synchroniser. Each clock's bit and
* held states are read a quarter clk4x period after the next e0.
let clock = 1 / 6.67e6
let clk4x_period = clock / 4
let read_start = 0.5n + 5 * clk4x_period + clock + clk4x_period / 4
let read_stop = read_start + 399.5 * clock
let window_start = read_start + 80 * clock

save v(bs) v(vdd) v(vddd) v(vss) i(vvdd) i(vvddd) i(vaggressor_supply)
+ v(ratio_r1a1) v(ratio_r1a2) v(ratio_r1b1) v(ratio_r1b2)
+ v(ratio_r2a1) v(ratio_r2a2) v(ratio_r2b1) v(ratio_r2b2)
tran $&clock $&read_stop $&read_start
rusage time

* power over the reading window, aggressor excluded
let ip_power = -i(vvdd) * v(vdd) - (i(vvddd) + i(vaggressor_supply)) * v(vddd)
meas tran ip_power_avg avg ip_power from=$&window_start to=$&read_stop
let power_mw = 1e3 * ip_power_avg
echo "power_mw = $&power_mw"

* one row a clock for scripts/tone.tcl
linearize v(bs) v(vdd) v(vss) v(ratio_r1a1) v(ratio_r1a2) v(ratio_r1b1) v(ratio_r1b2)
+ v(ratio_r2a1) v(ratio_r2a2) v(ratio_r2b1) v(ratio_r2b2)
let bs = (v(bs) - v(vss)) / (v(vdd) - v(vss))
let ratio_r1a1 = abs(v(ratio_r1a1))
let ratio_r1a2 = abs(v(ratio_r1a2))
let ratio_r1b1 = abs(v(ratio_r1b1))
let ratio_r1b2 = abs(v(ratio_r1b2))
let ratio_r2a1 = abs(v(ratio_r2a1))
let ratio_r2a2 = abs(v(ratio_r2a2))
let ratio_r2b1 = abs(v(ratio_r2b1))
let ratio_r2b2 = abs(v(ratio_r2b2))
set wr_singlescale
set wr_vecnames
wrdata samples.txt bs ratio_r1a1 ratio_r1a2 ratio_r1b1 ratio_r1b2
+ ratio_r2a1 ratio_r2a2 ratio_r2b1 ratio_r2b2
.endc

.end
