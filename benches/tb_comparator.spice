eurus-if comparator decision, hysteresis and register timing

.include $ROOT/benches/common/env.spice

* bias currents
* The bias block is not joined yet. I_REF is vdd/4 across a res_high_po copy
* of R_REF, as in that block, so the bias follows the supply and resistor
* corners.
.param slot = {1 / (8 * 6.67e6)}
Vref_source ref_top vss {vdd / 4}
XRref ref_top ref_sense vss sky130_fd_pr__res_high_po W=1 L=91.5 mult=1
Vref_sense ref_sense vss 0
Fisnk_c isnk_c vss Vref_sense 1
Risnk_c isnk_c vss 20meg
Fisrc_c vdd isrc_c Vref_sense 1
Risrc_c isrc_c vdd 20meg

* phases
* Kit inverters give every phase its last stages, as in the drivers, so that
* no edge carries a breakpoint of the simulator. latch is high from e3 to e5
* and crosses half the supply about 1.15 ns after the slot edge; take rises
* 0.8 ns after latch's e4 would, where the drivers put it once p1m is off; p1s
* is high from e0 to e4 and shift from e6 to e7. The clock path is left out so
* that the input steps stay aligned with the edges.
.subckt bench_phase source out out_b vddd vss
XPdrive drive source vddd vddd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNdrive drive source vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPout out drive vddd vddd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNout out drive vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPout_b out_b out vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNout_b out_b out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout out vss 20f
.ends bench_phase
Vlatch latch_source vss PULSE(0 {vddd} {0.5n + 3 * slot + 0.45n} 1n 1n {2 * slot - 1n} {8 * slot})
Xlatch latch_source latch latch_b vddd vss bench_phase
Vtake take_source vss PULSE(0 {vddd} {0.5n + 4 * slot + 1.25n} 1n 1n {slot - 1.8n} {8 * slot})
Xtake take_source take take_b vddd vss bench_phase
Vshift shift_source vss PULSE(0 {vddd} {0.5n + 6 * slot + 0.45n} 1n 1n {slot - 1n} {8 * slot})
Xshift shift_source shift shift_b vddd vss bench_phase
Vp1s p1s_source vss PULSE(0 {vddd} {0.5n + 1.25n} 1n 1n {4 * slot - 1n} {8 * slot})
Xp1s p1s_source p1s p1s_b vddd vss bench_phase

* input currents
* Each side carries a per-side signal of +-s on a common mode, stepped 1 ns
* after e4, where B1 begins to sample and its copy moves while the comparator
* still holds its decision. Cycles 0 to 15 carry s of
* 10u -20n 20n -10u 20n -1u 1u -20n 10u -10n 10n -10u 5n -5n 1u -20n.
Iin_p vss cmp_p PWL(
+ 0.00n 10u 76.46n 10u 76.76n -0.02u 226.39n -0.02u
+ 226.69n 0.02u 376.31n 0.02u 376.61n -8u 526.24n -8u
+ 526.54n -1.98u 676.16n -1.98u 676.46n -1u 826.09n -1u
+ 826.39n 1u 976.01n 1u 976.31n 1.98u 1125.94n 1.98u
+ 1126.24n 8u 1275.86n 8u 1276.16n -0.01u 1425.79n -0.01u
+ 1426.09n 0.01u 1575.71n 0.01u 1576.01n -10u 1725.64n -10u
+ 1725.94n 0.005u 1875.56n 0.005u 1875.86n -0.005u 2025.49n -0.005u
+ 2025.79n 3u 2175.41n 3u 2175.71n -0.02u)
Iin_n vss cmp_n PWL(
+ 0.00n -10u 76.46n -10u 76.76n 0.02u 226.39n 0.02u
+ 226.69n -0.02u 376.31n -0.02u 376.61n 12u 526.24n 12u
+ 526.54n -2.02u 676.16n -2.02u 676.46n 1u 826.09n 1u
+ 826.39n -1u 976.01n -1u 976.31n 2.02u 1125.94n 2.02u
+ 1126.24n -12u 1275.86n -12u 1276.16n 0.01u 1425.79n 0.01u
+ 1426.09n -0.01u 1575.71n -0.01u 1576.01n 10u 1725.64n 10u
+ 1725.94n -0.005u 1875.56n -0.005u 1875.86n 0.005u 2025.49n 0.005u
+ 2025.79n 1u 2175.41n 1u 2175.71n 0.02u)
Rin_p cmp_p vss 2meg
Rin_n cmp_n vss 2meg
Cin_p cmp_p vss 20f
Cin_n cmp_n vss 20f

* comparator and its loads
Xdut cmp_p cmp_n latch latch_b take shift shift_b p1s p1s_b y1 y1_b y2 y2_b bs isnk_c isrc_c vdd vss comparator
Cy1 y1 vss 10f
Cy1_b y1_b vss 10f
Cy2 y2 vss 10f
Cy2_b y2_b vss 10f
Cbs bs vss 50f

.control
set num_threads=1
save v(latch) v(latch_b) v(take) v(shift) v(shift_b) v(p1s) v(y1) v(y1_b) v(y2) v(y2_b) v(bs) v(cmp_p) v(cmp_n)
+ v(vdd) v(vss) v(xdut.set) v(xdut.reset) v(xdut.m)
tran 0.02n 2.48u

* per-cycle decisions
* The decision of cycle n is made at its e3 (start) and read from y1 just
* before the next; y2 must hold the decision of cycle n - 1 from shift on.
meas tran supply find v(vdd) at=50n
let half = supply / 2
let slot = 1 / (8 * 6.67e6)
* magnitudes and signs of s, since compose reads a minus as a subtraction
compose magnitudes values 10000 20 20 10000 20 1000 1000 20 10000 10 10 10000 5 5 1000 20
compose positive values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let y1_late = vector(16) * 0
let y2_early = vector(16) * 0
let y2_late = vector(16) * 0
let decide = vector(16) * 0
let setreset = abs(v(xdut.set) - v(xdut.reset))
let y1_rel = v(y1) - v(vss)
let y2_rel = v(y2) - v(vss)
let latch_rel = v(latch) - v(vss)
let take_rel = v(take) - v(vss)
let shift_rel = v(shift) - v(vss)
let cycle = 0
let take_to_y1 = 0
let latch_to_y1 = 0
let shift_to_y2 = 0
let y1_after_shut = 1
while cycle lt 16
  let start = 0.5n + (8 * cycle + 3) * slot + 1.15n
  let early = start + 4 * slot
  let late = start + 8 * slot - 2n
  meas tran y1_end find y1_rel at=$&late
  meas tran y2_now find y2_rel at=$&early
  meas tran y2_end find y2_rel at=$&late
  let y1_late[cycle] = y1_end gt half
  let y2_early[cycle] = y2_now gt half
  let y2_late[cycle] = y2_end gt half
  let t_setreset = 1
  meas tran t_setreset when setreset=$&half rise=1 td=$&start
  let before = start - 0.5n
  meas tran y1_before find y1_rel at=$&before
  meas tran y2_before find y2_rel at=$&before
  meas tran t_latch when latch_rel=$&half rise=1 td=$&before
  meas tran t_take when take_rel=$&half rise=1 td=$&before
  meas tran t_shift when shift_rel=$&half rise=1 td=$&before
  let decide[cycle] = t_setreset - start
  let y2_toggled = (y2_now gt half) ne (y2_before gt half)
  if y2_toggled
    let t_y2 = 1
    meas tran t_y2 when y2_rel=$&half cross=1 td=$&before
    if t_y2 - t_shift gt shift_to_y2
      let shift_to_y2 = t_y2 - t_shift
    end
  end
  let y1_toggled = (y1_end gt half) ne (y1_before gt half)
  if y1_toggled
    let t_y1 = 1
    meas tran t_y1 when y1_rel=$&half cross=1 td=$&before
    if t_y1 - t_latch gt latch_to_y1
      let latch_to_y1 = t_y1 - t_latch
    end
    if t_y1 - t_take gt take_to_y1
      let take_to_y1 = t_y1 - t_take
    end
    if t_y1 - start lt y1_after_shut
      let y1_after_shut = t_y1 - start
    end
  end
  let cycle = cycle + 1
end

* figures
let wrong = positive ne y1_late
let t_decide_ns = 0
let min_resolved_na = 1e6
let lag_errors = 0
let decision_errors = 0
let cycle = 0
while cycle lt 16
  let decision_errors = decision_errors + wrong[cycle]
  if magnitudes[cycle] ge 20
    if decide[cycle] * 1e9 gt t_decide_ns
      let t_decide_ns = decide[cycle] * 1e9
    end
  end
  if cycle gt 0
    let lagged = (y2_early[cycle] ne y1_late[cycle - 1]) or (y2_late[cycle] ne y1_late[cycle - 1])
    let lag_errors = lag_errors + lagged
  end
  let cycle = cycle + 1
end
foreach level 10000 1000 20 10 5
  let failed = 0
  let cycle = 0
  while cycle lt 16
    if (magnitudes[cycle] ge $level) and (wrong[cycle] gt 0)
      let failed = 1
    end
    let cycle = cycle + 1
  end
  if failed eq 0
    let min_resolved_na = $level
  end
end

* hysteresis
* Cycles whose input has the other sign from a full-scale input just before
* bound the hysteresis from above, when all of them decide right.
let hysteresis_below = 1e6
let hysteresis_failed = 0
let cycle = 1
while cycle lt 16
  if (magnitudes[cycle - 1] ge 10000) and (positive[cycle - 1] ne positive[cycle])
    if wrong[cycle] gt 0
      let hysteresis_failed = 1
    end
    if magnitudes[cycle] lt hysteresis_below
      let hysteresis_below = magnitudes[cycle]
    end
  end
  let cycle = cycle + 1
end

let vin_p = v(cmp_p) - v(vss)
let vin_n = v(cmp_n) - v(vss)
meas tran vin_p_min min vin_p from=100n to=2.48u
meas tran vin_n_min min vin_n from=100n to=2.48u
meas tran vin_p_max max vin_p from=100n to=2.48u
meas tran vin_n_max max vin_n from=100n to=2.48u
let vin_min_v = vin_p_min
if vin_n_min lt vin_min_v
  let vin_min_v = vin_n_min
end
let vin_max_v = vin_p_max
if vin_n_max gt vin_max_v
  let vin_max_v = vin_n_max
end
* hold margins of the two registers
* The master of y2 shuts once latch_b is below 10% of the supply, at e3, and
* y1 must not move before then; the slave shuts once shift is below 10%, at
* e7, and the master must not move before then, which it can only once p1s
* is above 10% at the next e0. Each margin is read at the first edge of its
* kind and taken against the earliest y1 edge over the 16 cycles.
let latch_b_rel = v(latch_b) - v(vss)
let p1s_rel = v(p1s) - v(vss)
let tenth = supply / 10
let first_start = 0.5n + 3 * slot + 1.15n
let first_shift = 0.5n + 6 * slot
meas tran master_shut when latch_b_rel=$&tenth fall=1 td=$&first_start
meas tran slave_shut when shift_rel=$&tenth fall=1 td=$&first_shift
meas tran master_open when p1s_rel=$&tenth rise=1 td=$&slave_shut
let master_hold_ns = (y1_after_shut - (master_shut - first_start)) * 1e9
let slave_hold_ns = (master_open - slave_shut) * 1e9
let hold_margin_ns = master_hold_ns
if slave_hold_ns lt hold_margin_ns
  let hold_margin_ns = slave_hold_ns
end
let take_to_y1_ns = take_to_y1 * 1e9
let latch_to_y1_ns = latch_to_y1 * 1e9
let shift_to_y2_ns = shift_to_y2 * 1e9
let decide_ns = decide * 1e9

* decisions at the loop's time step
* The loop benches leave the step to the truncation error alone (1 ns
* nominal), and a regeneration that starts with the latch edge can then come
* out on either side. Inputs of 1 uA and more must still decide right.
tran 1n 2.48u
let loop_step_errors = 0
let y1_coarse_rel = v(y1) - v(vss)
let cycle = 0
while cycle lt 16
  let late = 0.5n + (8 * cycle + 3) * tran1.slot + 1.15n + 8 * tran1.slot - 2n
  meas tran y1_coarse find y1_coarse_rel at=$&late
  if tran1.magnitudes[cycle] ge 1000
    let loop_step_errors = loop_step_errors + ((y1_coarse gt tran1.half) ne tran1.positive[cycle])
  end
  let cycle = cycle + 1
end
set loop_step_text = $&loop_step_errors
setplot tran1
print magnitudes positive decide_ns y1_late y2_early y2_late
echo "t_decide_ns = $&t_decide_ns"
echo "min_resolved_na = $&min_resolved_na"
echo "lag_errors = $&lag_errors"
echo "decision_errors = $&decision_errors"
if hysteresis_failed eq 0
  echo "hysteresis_below_na = $&hysteresis_below"
else
  echo "hysteresis_below_na = failed"
end
echo "latch_to_y1_ns = $&latch_to_y1_ns"
echo "take_to_y1_ns = $&take_to_y1_ns"
echo "shift_to_y2_ns = $&shift_to_y2_ns"
echo "master_hold_ns = $&master_hold_ns"
echo "slave_hold_ns = $&slave_hold_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "vin_min_v = $&vin_min_v"
echo "vin_max_v = $&vin_max_v"
echo "loop_step_errors = $loop_step_text"
.endc

.end
