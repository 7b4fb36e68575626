eurus-if bias start-up on a supply ramp

.include $ROOT/benches/common/env.spice

* consumer diodes
* Each sink pulls from a PMOS diode and each source pushes into an NMOS diode,
* the way the resonators, the DAC, the comparator and the buffer take their bias.
.subckt sink_diode node vdd
XM node node vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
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
Xsnk_b isnk_b vdd sink_diode
Xsrc_d1 isrc_d1 vss source_diode
Xsrc_d2 isrc_d2 vss source_diode
Xsrc_c isrc_c vss source_diode

Xdut vdd vss ib_r1_0 ib_r1_1 ib_r1_2 ib_r2_0 ib_r2_1 ib_r2_2 isnk_d1 isrc_d1 isnk_d2 isrc_d2
+ isnk_c isrc_c isnk_b bias

* reference resistor copy
* The master current is the voltage across the reference resistor over its
* value, read from an identical resistor at the same corner.
Vrcopy rcopy 0 1
XRcopy rcopy 0 0 sky130_fd_pr__res_high_po W=1 L=91.5 mult=1 m=1

.control
set num_threads=1
op
let supply = v(vdd)

* supply ramp
alter @Vvdd[pwl] = [ 0 0 10u $&supply ]
alter @Vvddd[pwl] = [ 0 0 10u $&supply ]
save xdut.sense vss Vrcopy#branch
tran 20n 60u
let iref = -(v(xdut.sense) - v(vss)) * i(Vrcopy) * 1e6
meas tran iref_ua avg iref from=55u to=60u
let half = iref_ua / 2

* no figure for a reference below half of its typical 15 uA
if iref_ua gt 7.5
  meas tran startup_s when iref=half rise=1
  let startup_us = startup_s * 1e6
  echo "startup_us = $&startup_us"
end
echo "iref_ua = $&iref_ua"
.endc

.end
