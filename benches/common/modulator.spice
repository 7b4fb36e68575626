* Whole modulator with its input source, shared by tb_modulator and tb_supply

.include $ROOT/benches/common/env.spice
.include $ROOT/benches/common/cosim.spice
.include $ROOT/spice/clocking.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice
.include $ROOT/spice/eurus_if.spice

* ngspice cuts trtol from 7 to 1 for a circuit with XSPICE devices, which
* took 2.6 times the CPU in the 40-clock pilot. The co-simulated logic only
* sets edges that the bridges shape, so the analog default is restored. Gear
* is used because trapezoidal integration at this tolerance made 3 to 9 wrong
* comparator decisions in 40 clocks, and gear made none.
.option method=gear xtrtol=7

* input
* -6 dBFS is 0.225 V at every corner. Both pins see the source's 50 ohm and
* 100 nF, so a bounce of the chip's vss stays common mode. tb_supply sets
* tone_amplitude to 0 after this include.
.param tone_amplitude = 0.225
Vtone tone 0 SIN(0 {tone_amplitude} {6.67e6 / 4 + 5e3})
Rtone tone tone_r 50
Ctone tone_r vin 100n
Rtone_ref 0 tone_ref_r 50
Ctone_ref tone_ref_r vin_ref 100n

xdut vin vin_ref clk4x rst_n bs vdd vddd vss eurus_if
Cbs bs vss 10f
