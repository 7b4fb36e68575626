eurus-if buffer and bias loop gains

.include $ROOT/benches/common/env.spice

* input network and steering, as in the buffer testbench
Vsignal signal 0 0
Rsignal signal signal_dc 50
Csignal signal_dc vin 100n
Rreturn 0 return_dc 50
Creturn return_dc vin_ref 100n
Rp1s vddd p1s 100
Rp1s_b p1s_b vss 100

* bias block with stand-in consumers
.subckt sink_diode node vdd
XM node node vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
.ends
.subckt source_diode node vss
XM node node vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
.ends
Xr1_0 ib_r1_0 vdd sink_diode
Xr1_1 ib_r1_1 vdd sink_diode
Xr1_2 ib_r1_2 vdd sink_diode
Xr2_0 ib_r2_0 vdd sink_diode
Xr2_1 ib_r2_1 vdd sink_diode
Xr2_2 ib_r2_2 vdd sink_diode
Xsnk_d1 isnk_d1 vdd sink_diode
Xsnk_d2 isnk_d2 vdd sink_diode
Xsnk_c isnk_c vdd sink_diode
Xsrc_d1 isrc_d1 vss source_diode
Xsrc_d2 isrc_d2 vss source_diode
Xsrc_c isrc_c vss source_diode
Xbias vdd vss ib_r1_0 ib_r1_1 ib_r1_2 ib_r2_0 ib_r2_1 ib_r2_2 isnk_d1 isrc_d1 isnk_d2 isrc_d2
+ isnk_c isrc_c isnk_b bias

Xdut vin vin_ref out_p out_n p1s p1s_b vdd vss isnk_b buffer

* resonator 1 input stand-in
* A 32/4 diode a side at J1, 6.4 times vdd/4 over a copy of the reference
* resistor (96 uA at typical).
Vj1_top j1_top 0 {vdd / 4}
XRj1 j1_top j1_sense 0 sky130_fd_pr__res_high_po W=1 L=91.5 mult=1 m=1
Vj1_sense j1_sense 0 0
Fj1_p vdd out_p Vj1_sense 6.4
Fj1_n vdd out_n Vj1_sense 6.4
XMload_p out_p out_p vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
XMload_n out_n out_n vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0

* loop probes
* Each loop is read by Blackman's impedance formula, because a leaf cell
* cannot be cut from the bench. A test current goes into the loop's
* low-impedance node, and the impedance there is taken twice, with the
* amplifier output held by 1 F (loop open) and free (loop closed), so the
* return ratio is T = Z_open / Z_closed - 1 at an unchanged operating point.
* Holding the buffer's amplifier output also holds MC's gate against its
* source, which makes the buffer's margin read a little low.
Itest_bias 0 xbias.sense dc 0 ac 0
Rhold_bias xbias.amp_out hold_bias 1e12
Chold_bias hold_bias vss 1
Itest_p 0 xdut.in_p dc 0 ac 0
Rhold_p xdut.reg_p hold_p 1e12
Chold_p hold_p vss 1
Itest_n 0 xdut.in_n dc 0 ac 0
Rhold_n xdut.reg_n hold_n 1e12
Chold_n hold_n vss 1

.control
set num_threads=1

* bias reference loop
alter @Itest_bias[acmag] = 1
alter Rhold_bias 1
ac dec 40 100 10g
alter Rhold_bias 1e12
ac dec 40 100 10g
let return_ratio = ac1.v(xbias.sense) / v(xbias.sense) - 1
let gain_db = db(return_ratio)
let phase_deg = 180 / pi * cph(return_ratio)
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg at=crossover_hz
meas ac tone_gain_db find gain_db at=1.6675e6
let pm = 180 + crossover_phase
let crossover = crossover_hz / 1e6
let dc_gain = gain_db[0]
set pm_bias = $&pm
set crossover_bias = $&crossover
set dc_gain_bias = $&dc_gain
set tone_gain_bias = $&tone_gain_db
alter @Itest_bias[acmag] = 0

* buffer regulation loops
alter @Itest_p[acmag] = 1
alter Rhold_p 1
ac dec 40 100 10g
alter Rhold_p 1e12
ac dec 40 100 10g
let return_ratio = ac3.v(xdut.in_p) / v(xdut.in_p) - 1
let gain_db = db(return_ratio)
let phase_deg = 180 / pi * cph(return_ratio)
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg at=crossover_hz
meas ac tone_gain_db find gain_db at=1.6675e6
let pm = 180 + crossover_phase
let crossover = crossover_hz / 1e6
let dc_gain = gain_db[0]
set pm_p = $&pm
set crossover_p = $&crossover
set dc_gain_p = $&dc_gain
set tone_gain_p = $&tone_gain_db
alter @Itest_p[acmag] = 0

alter @Itest_n[acmag] = 1
alter Rhold_n 1
ac dec 40 100 10g
alter Rhold_n 1e12
ac dec 40 100 10g
let return_ratio = ac5.v(xdut.in_n) / v(xdut.in_n) - 1
let gain_db = db(return_ratio)
let phase_deg = 180 / pi * cph(return_ratio)
meas ac crossover_hz when gain_db=0 fall=1
meas ac crossover_phase find phase_deg at=crossover_hz
meas ac tone_gain_db find gain_db at=1.6675e6
let pm = 180 + crossover_phase
let crossover = crossover_hz / 1e6
let dc_gain = gain_db[0]
set pm_n = $&pm
set crossover_n = $&crossover
set dc_gain_n = $&dc_gain
set tone_gain_n = $&tone_gain_db
alter @Itest_n[acmag] = 0

* the buffer figure is the worse side
set buffer_pm_deg = $pm_p
if $pm_n lt $pm_p
  set buffer_pm_deg = $pm_n
end

echo "bias_pm_deg = $pm_bias"
echo "bias_crossover_mhz = $crossover_bias"
echo "bias_dc_gain_db = $dc_gain_bias"
echo "buffer_pm_deg = $buffer_pm_deg"
echo "buffer_crossover_mhz = $crossover_p"
echo "buffer_dc_gain_db = $dc_gain_p"
echo "buffer_tone_gain_db = $tone_gain_p"
.endc

.end
