eurus-if supply tone, 10 mV on vdd 5 kHz above fs/4, no input, 400 clocks
* Runs on the schematic until resonator 1 is drawn and extracted.

.include $ROOT/benches/common/modulator.spice
.include $ROOT/benches/common/states.spice
.param supply_ripple = 10m
.param tone_amplitude = 0

.control
set num_threads=1

* timing, as in tb_modulator
let clock = 1 / 6.67e6
let clk4x_period = clock / 4
let read_start = 0.5n + 5 * clk4x_period + clock + clk4x_period / 4
let read_stop = read_start + 399.5 * clock

save v(bs) v(vdd) v(vss)
+ v(ratio_r1a1) v(ratio_r1a2) v(ratio_r1b1) v(ratio_r1b2)
+ v(ratio_r2a1) v(ratio_r2a2) v(ratio_r2b1) v(ratio_r2b2)
tran $&clock $&read_stop $&read_start
rusage time

* one row a clock for scripts/tone.tcl --supply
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
