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

* time-step hint (bench only, not part of the IP)
* The comparator regenerates with a time constant near 5 ps a quarter of a
* nanosecond after its latch rises at e3, where nothing else switches, so the
* step control crossed the regeneration in steps of up to 0.8 ns, decided
* against inputs of up to 49 mV and left some undecided (5 and 2 of 59
* decisions in a 60-clock run at fast_hot). This source has a corner every 24.3 ps for 2 ns from 0.2137 ns
* after each e3 (e3 of the first sample at 0.5 ns + 5 clk4x periods + 3
* slots), and every corner is a breakpoint, so the decision is integrated in
* steps of 24.3 ps or less. The odd offset and pitch keep its corners off the
* bridges' edges: with corners at e3 + 0.2 ns + 25 ps multiples, one fell on
* a bridge's breakpoint and the run stopped on a time step of 2e-19 s. It
* drives only its own resistor.
Vstep_hint step_hint 0 PWL(0p 0 24.3p 1 48.6p 0 72.9p 1 97.2p 0 121.5p 1 145.8p 0 170.1p 1 194.4p 0 
+ 218.7p 1 243p 0 267.3p 1 291.6p 0 315.9p 1 340.2p 0 364.5p 1 388.8p 0 413.1p 1 437.4p 0 461.7p 1 
+ 486p 0 510.3p 1 534.6p 0 558.9p 1 583.2p 0 607.5p 1 631.8p 0 656.1p 1 680.4p 0 704.7p 1 729p 0 
+ 753.3p 1 777.6p 0 801.9p 1 826.2p 0 850.5p 1 874.8p 0 899.1p 1 923.4p 0 947.7p 1 972p 0 996.3p 1 
+ 1020.6p 0 1044.9p 1 1069.2p 0 1093.5p 1 1117.8p 0 1142.1p 1 1166.4p 0 1190.7p 1 1215p 0 1239.3p 1 
+ 1263.6p 0 1287.9p 1 1312.2p 0 1336.5p 1 1360.8p 0 1385.1p 1 1409.4p 0 1433.7p 1 1458p 0 1482.3p 1 
+ 1506.6p 0 1530.9p 1 1555.2p 0 1579.5p 1 1603.8p 0 1628.1p 1 1652.4p 0 1676.7p 1 1701p 0 1725.3p 1 
+ 1749.6p 0 1773.9p 1 1798.2p 0 1822.5p 1 1846.8p 0 1871.1p 1 1895.4p 0 1919.7p 1 1944p 0 1968.3p 1 
+ 1992.6p 0 149925.037p 0) r=0 td=244341.886p
Rstep_hint step_hint 0 1k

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
