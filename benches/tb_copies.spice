eurus-if copy ratios k1 and k2 of both resonators at DC

.include $ROOT/benches/common/env.spice
.include $ROOT/spice/resonator1.spice
.include $ROOT/spice/resonator2.spice

* bias currents
* The bias block is not joined yet. I_REF is vdd/4 across a res_high_po copy
* of R_REF, sensed and mirrored into one sink on each bias input.
Vref_source ref_top vss {vdd / 4}
XRref ref_top ref_sense vss sky130_fd_pr__res_high_po W=1 L=91.5 mult=1
Vref_sense ref_sense vss 0
F1_ib0 r1_ib0 vss Vref_sense 1
F1_ib1 r1_ib1 vss Vref_sense 1
F1_ib2 r1_ib2 vss Vref_sense 1
F2_ib0 r2_ib0 vss Vref_sense 1
F2_ib1 r2_ib1 vss Vref_sense 1
F2_ib2 r2_ib2 vss Vref_sense 1

* phases
* Every memory switch closes, so all four cells sample and no gate floats.
* Every copy steers into the dump, which keeps the two integrators apart.
Vhigh high vss {vddd}
Vlow low vss 0

* signals into A and B, half of J
Vlevel level vss 0
Bin1_ap vss r1_a_p I = {48 / 15} * i(Vref_sense) * v(level)
Bin1_an vss r1_a_n I = {-48 / 15} * i(Vref_sense) * v(level)
Bin1_bp vss xr1.nb_p I = {48 / 15} * i(Vref_sense) * v(level)
Bin1_bn vss xr1.nb_n I = {-48 / 15} * i(Vref_sense) * v(level)
Bin2_ap vss r2_a_p I = {12 / 15} * i(Vref_sense) * v(level)
Bin2_an vss r2_a_n I = {-12 / 15} * i(Vref_sense) * v(level)
Bin2_bp vss xr2.nb_p I = {12 / 15} * i(Vref_sense) * v(level)
Bin2_bn vss xr2.nb_n I = {-12 / 15} * i(Vref_sense) * v(level)

* resonators
Xr1 r1_a_p r1_a_n r1_o_p r1_o_n high low high low low high low high r1_ib0 r1_ib1 r1_ib2 vdd vss resonator1
Xr2 r2_a_p r2_a_n r2_o_p r2_o_n high low high low low high low high r2_ib0 r2_ib1 r2_ib2 vdd vss resonator2
Vload1_p r1_o_p vss 0.85
Vload1_n r1_o_n vss 0.85
Vload2_p r2_o_p vss 0.5
Vload2_n r2_o_n vss 0.5

.control
set num_threads=1

* two operating points, the signal of either sign
* The sign is set by alter, not by alterparam and reset, so that both
* operating points see the same mismatch draw.
* Differences remove the copies' bias and any offset, and each copy is
* read as device current against its own memory device. Each analysis opens
* a new plot, so the readings are carried in shell variables.
alter Vlevel dc = 1
op
let a1 = @m.xr1.xa1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xa1.xmmn.msky130_fd_pr__nfet_01v8[id]
let b1 = @m.xr1.xb1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xb1.xmmn.msky130_fd_pr__nfet_01v8[id]
let k2 = @m.xr1.xm.xmk2pa.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xm.xmk2na.msky130_fd_pr__nfet_01v8[id]
let k1 = @m.xr1.xm.xmk1pa.msky130_fd_pr__nfet_01v8[id] + @m.xr1.xm.xmk1pb.msky130_fd_pr__nfet_01v8[id]
let k1 = k1 - @m.xr1.xm.xmk1na.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xm.xmk1nb.msky130_fd_pr__nfet_01v8[id]
set a1_r1_pos = "$&a1"
set b1_r1_pos = "$&b1"
set k1_r1_pos = "$&k1"
set k2_r1_pos = "$&k2"
let a1 = @m.xr2.xa1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xa1.xmmn.msky130_fd_pr__nfet_01v8[id]
let b1 = @m.xr2.xb1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xb1.xmmn.msky130_fd_pr__nfet_01v8[id]
let k2 = @m.xr2.xm.xmk2pa.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xm.xmk2na.msky130_fd_pr__nfet_01v8[id]
let k1 = @m.xr2.xm.xmk1pa.msky130_fd_pr__nfet_01v8[id] + @m.xr2.xm.xmk1pb.msky130_fd_pr__nfet_01v8[id]
let k1 = k1 - @m.xr2.xm.xmk1na.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xm.xmk1nb.msky130_fd_pr__nfet_01v8[id]
set a1_r2_pos = "$&a1"
set b1_r2_pos = "$&b1"
set k1_r2_pos = "$&k1"
set k2_r2_pos = "$&k2"

alter Vlevel dc = -1
op
let a1 = @m.xr1.xa1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xa1.xmmn.msky130_fd_pr__nfet_01v8[id]
let b1 = @m.xr1.xb1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xb1.xmmn.msky130_fd_pr__nfet_01v8[id]
let k2 = @m.xr1.xm.xmk2pa.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xm.xmk2na.msky130_fd_pr__nfet_01v8[id]
let k1 = @m.xr1.xm.xmk1pa.msky130_fd_pr__nfet_01v8[id] + @m.xr1.xm.xmk1pb.msky130_fd_pr__nfet_01v8[id]
let k1 = k1 - @m.xr1.xm.xmk1na.msky130_fd_pr__nfet_01v8[id] - @m.xr1.xm.xmk1nb.msky130_fd_pr__nfet_01v8[id]
set a1_r1_neg = "$&a1"
set b1_r1_neg = "$&b1"
set k1_r1_neg = "$&k1"
set k2_r1_neg = "$&k2"
let a1 = @m.xr2.xa1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xa1.xmmn.msky130_fd_pr__nfet_01v8[id]
let b1 = @m.xr2.xb1.xmmp.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xb1.xmmn.msky130_fd_pr__nfet_01v8[id]
let k2 = @m.xr2.xm.xmk2pa.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xm.xmk2na.msky130_fd_pr__nfet_01v8[id]
let k1 = @m.xr2.xm.xmk1pa.msky130_fd_pr__nfet_01v8[id] + @m.xr2.xm.xmk1pb.msky130_fd_pr__nfet_01v8[id]
let k1 = k1 - @m.xr2.xm.xmk1na.msky130_fd_pr__nfet_01v8[id] - @m.xr2.xm.xmk1nb.msky130_fd_pr__nfet_01v8[id]
set a1_r2_neg = "$&a1"
set b1_r2_neg = "$&b1"
set k1_r2_neg = "$&k1"
set k2_r2_neg = "$&k2"

let k2 = ($k2_r1_pos - $k2_r1_neg) / ($a1_r1_pos - $a1_r1_neg)
let k1 = ($k1_r1_pos - $k1_r1_neg) / ($b1_r1_pos - $b1_r1_neg)
let error = 100 * (k1 * k2 / 2 - 1)
echo "resonator 1: k1 $&k1, k2 $&k2"
echo "res1_k1k2_error_pct = $&error"
let k2 = ($k2_r2_pos - $k2_r2_neg) / ($a1_r2_pos - $a1_r2_neg)
let k1 = ($k1_r2_pos - $k1_r2_neg) / ($b1_r2_pos - $b1_r2_neg)
let error = 100 * (k1 * k2 / 2 - 1)
echo "resonator 2: k1 $&k1, k2 $&k2"
echo "res2_k1k2_error_pct = $&error"
.endc

.end
