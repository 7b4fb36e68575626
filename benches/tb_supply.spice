eurus-if supply tone, 10 mV on vdd 5 kHz above fs/4, no input, 400 clocks
* Runs on the schematic until resonator 1 is drawn and extracted.

.include $ROOT/benches/common/modulator.spice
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
tran $&clock $&read_stop $&read_start
rusage time

* one row a clock for scripts/tone.tcl --supply
linearize v(bs) v(vdd) v(vss)
let bs = (v(bs) - v(vss)) / (v(vdd) - v(vss))
set wr_singlescale
set wr_vecnames
wrdata samples.txt bs
.endc

.end
