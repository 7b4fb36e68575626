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
* step control crossed the regeneration in steps of up to 0.8 ns and decided
* against inputs of up to 49 mV (7 of 59 decisions in a 60-clock run at
* fast_hot). This source has a corner every 25 ps for 2 ns from 0.2 ns after
* each e3 (e3 of the first sample at 0.5 ns + 5 clk4x periods + 3 slots), and
* every corner is a breakpoint, so the decision is integrated in steps of
* 25 ps or less. It drives only its own resistor.
Vstep_hint step_hint 0 PWL(0p 0 25p 1 50p 0 75p 1 100p 0 125p 1 150p 0 175p 1 200p 0 225p 1 250p 0 
+ 275p 1 300p 0 325p 1 350p 0 375p 1 400p 0 425p 1 450p 0 475p 1 500p 0 525p 1 550p 0 575p 1 600p 0 
+ 625p 1 650p 0 675p 1 700p 0 725p 1 750p 0 775p 1 800p 0 825p 1 850p 0 875p 1 900p 0 925p 1 950p 0 
+ 975p 1 1000p 0 1025p 1 1050p 0 1075p 1 1100p 0 1125p 1 1150p 0 1175p 1 1200p 0 1225p 1 1250p 0 
+ 1275p 1 1300p 0 1325p 1 1350p 0 1375p 1 1400p 0 1425p 1 1450p 0 1475p 1 1500p 0 1525p 1 1550p 0 
+ 1575p 1 1600p 0 1625p 1 1650p 0 1675p 1 1700p 0 1725p 1 1750p 0 1775p 1 1800p 0 1825p 1 1850p 0 
+ 1875p 1 1900p 0 1925p 1 1950p 0 1975p 1 2000p 0 149925.037p 0) r=0 td=244328.186p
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
