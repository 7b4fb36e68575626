eurus-if input buffer gain, linearity, DC residue and supply-bounce rejection

.include $ROOT/benches/common/env.spice

* input network
* vin is driven from 50 ohm through 100 nF, vin_ref returns to the source's
* ground through the same network. Vbounce steps the source's ground against
* chip vss for the common-mode run.
Vbounce source_ground 0 0
Vsignal signal source_ground dc 0 sin(0 0.225 1.6675meg)
Rsignal signal signal_dc 50
Csignal signal_dc vin 100n
Rreturn source_ground return_dc 50
Creturn return_dc vin_ref 100n

* steering held on the resonator side
Rp1s vddd p1s 100
Rp1s_b p1s_b vss 100

* bias block with stand-in consumers
* Sinks pull from PMOS diodes near vdd - 0.9 V and sources push into NMOS
* diodes near 0.8 V, as the resonators, the DAC and the comparator will.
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
* Each side is a diode-connected 32/4 memory device at J1, fed by a bench
* source while the memory cell is not in this bench. J1 is 6.4 times vdd/4
* over a copy of the reference resistor (96 uA at typical), as the bias will
* set it.
Vj1_top j1_top 0 {vdd / 4}
XRj1 j1_top j1_sense 0 sky130_fd_pr__res_high_po W=1 L=91.5 mult=1 m=1
Vj1_sense j1_sense 0 0
Vout_p out_p load_p 0
Vout_n out_n load_n 0
Fj1_p vdd load_p Vj1_sense 6.4
Fj1_n vdd load_n Vj1_sense 6.4
XMload_p load_p load_p vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0
XMload_n load_n load_n vss vss sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=2.32 as=4.64 pd=17.16 ps=34.32 nrd=0.009 nrs=0.009 sa=0 sb=0 sd=0

* input resistor copy
Vrcopy rcopy 0 1
XRcopy rcopy 0 0 sky130_fd_pr__res_high_po W=1 L=91.5 mult=1 m=1

.control
set num_threads=1

* DC residue
op
let ideal_ua = -0.225 * i(Vrcopy) * 1e6
let offset_ua = (i(Vout_p) - i(Vout_n)) * 1e6
let cm_residue_ua = (i(Vout_p) + i(Vout_n)) * 1e6 / 2
let dump_offset_mv = (v(xdut.dump) - v(load_p)) * 1e3
set ideal_ua = $&ideal_ua
set offset_ua = $&offset_ua
set cm_residue_ua = $&cm_residue_ua
set dump_offset_mv = $&dump_offset_mv

* output conductance, out_p lifted 50 mV above the stand-in
let out_before = i(Vout_p)
alter Vout_p dc = 0.05
op
let gout_ns = (op1.out_before - i(Vout_p)) / 0.05 * 1e9
set gout_ns = $&gout_ns
alter Vout_p dc = 0

* -6 dBFS tone
* The differential output is resolved at the tone and its harmonics over five
* periods after the first. The loop counts signal a side, (i_p - i_n) / 2,
* which at -6 dBFS is 0.225 V over one input resistor unit.
save Vout_p#branch Vout_n#branch
tran 0.5n 3.6u
linearize
let period = 1 / 1.6675e6
let window = (time ge period) * (time lt 6 * period)
let out = (i(Vout_p) - i(Vout_n)) / 2 * 1e6 * window
let phase = 2 * pi * 1.6675e6 * time
let norm = mean(window)
foreach harmonic 1 2 3
  let in_phase = 2 * mean(out * cos($harmonic * phase)) / norm
  let quadrature = 2 * mean(out * sin($harmonic * phase)) / norm
  let amplitude_$harmonic = sqrt(in_phase^2 + quadrature^2)
end
let signal_ua = amplitude_1
let gm_error_pct = (signal_ua / $ideal_ua - 1) * 100
let hd2_dbc = 20 * log10(amplitude_2 / amplitude_1)
let hd3_dbc = 20 * log10(amplitude_3 / amplitude_1)
set gm_error_pct = $&gm_error_pct
set signal_ua = $&signal_ua
set hd2_dbc = $&hd2_dbc
set hd3_dbc = $&hd3_dbc

* supply bounce
* A 10 mV step between chip vss and the source's ground reaches both input
* resistors, so it must come out as common mode.
alter @Vsignal[sin] = [ 0 0 1.6675meg ]
alter @Vbounce[pwl] = [ 0 0 100n 0 101n -10m ]
save Vout_p#branch Vout_n#branch
tran 0.5n 500n
let diff = i(Vout_p) - i(Vout_n)
let common = i(Vout_p) + i(Vout_n)
meas tran diff_before avg diff from=50n to=100n
meas tran diff_after avg diff from=400n to=500n
meas tran common_before avg common from=50n to=100n
meas tran common_after avg common from=400n to=500n
let bounce_diff_na = (diff_after - diff_before) * 1e9
let bounce_cm_na = (common_after - common_before) * 1e9 / 2
let bounce_diff_db = 20 * log10(abs(bounce_diff_na / bounce_cm_na))

echo "gm_error_pct = $gm_error_pct"
echo "signal_ua = $signal_ua"
echo "hd2_dbc = $hd2_dbc"
echo "hd3_dbc = $hd3_dbc"
echo "offset_ua = $offset_ua"
echo "cm_residue_ua = $cm_residue_ua"
echo "dump_offset_mv = $dump_offset_mv"
echo "gout_ns = $gout_ns"
echo "bounce_cm_na = $&bounce_cm_na"
echo "bounce_diff_na = $&bounce_diff_na"
echo "bounce_diff_db = $&bounce_diff_db"
.endc

.end
