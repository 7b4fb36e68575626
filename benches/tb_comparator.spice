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
* latch is high from e4 to e5 and crosses half the supply about 1.15 ns after
* the slot edge. The clock path is left out so that the input steps stay
* aligned with the latch edge. Kit inverters stand in for its last stages, so
* that the latch edge, like the one from the drivers, carries no breakpoint of
* the simulator.
Vlatch latch_source vss PULSE(0 {vddd} {0.5n + 4 * slot + 0.45n} 1n 1n {slot - 1n} {8 * slot})
XPlatch_drive latch_drive latch_source vddd vddd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNlatch_drive latch_drive latch_source vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPlatch latch latch_drive vddd vddd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNlatch latch latch_drive vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPlatch_b latch_b latch vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNlatch_b latch_b latch vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clatch latch vss 20f

* input currents
* Each side carries a per-side signal of +-s on a common mode, stepped at e6
* while the resonator copy would be settling. Cycles 0 to 15 carry s of
* 10u -20n 20n -10u 20n -1u 1u -20n 10u -10n 10n -10u 5n -5n 1u -20n.
Iin_p vss cmp_p PWL(
+ 0.00n 10u 113.94n 10u 114.24n -0.02u 263.87n -0.02u
+ 264.17n 0.02u 413.79n 0.02u 414.09n -8u 563.72n -8u
+ 564.02n -1.98u 713.64n -1.98u 713.94n -1u 863.57n -1u
+ 863.87n 1u 1013.49n 1u 1013.79n 1.98u 1163.42n 1.98u
+ 1163.72n 8u 1313.34n 8u 1313.64n -0.01u 1463.27n -0.01u
+ 1463.57n 0.01u 1613.19n 0.01u 1613.49n -10u 1763.12n -10u
+ 1763.42n 0.005u 1913.04n 0.005u 1913.34n -0.005u 2062.97n -0.005u
+ 2063.27n 3u 2212.89n 3u 2213.19n -0.02u)
Iin_n vss cmp_n PWL(
+ 0.00n -10u 113.94n -10u 114.24n 0.02u 263.87n 0.02u
+ 264.17n -0.02u 413.79n -0.02u 414.09n 12u 563.72n 12u
+ 564.02n -2.02u 713.64n -2.02u 713.94n 1u 863.57n 1u
+ 863.87n -1u 1013.49n -1u 1013.79n 2.02u 1163.42n 2.02u
+ 1163.72n -12u 1313.34n -12u 1313.64n 0.01u 1463.27n 0.01u
+ 1463.57n -0.01u 1613.19n -0.01u 1613.49n 10u 1763.12n 10u
+ 1763.42n -0.005u 1913.04n -0.005u 1913.34n 0.005u 2062.97n 0.005u
+ 2063.27n 1u 2212.89n 1u 2213.19n 0.02u)
Rin_p cmp_p vss 2meg
Rin_n cmp_n vss 2meg
Cin_p cmp_p vss 20f
Cin_n cmp_n vss 20f

* comparator and its loads
Xdut cmp_p cmp_n latch latch_b y1 y1_b y2 y2_b bs isnk_c isrc_c vdd vss comparator
Cy1 y1 vss 10f
Cy1_b y1_b vss 10f
Cy2 y2 vss 10f
Cy2_b y2_b vss 10f
Cbs bs vss 50f

.control
set num_threads=1
save v(latch) v(latch_b) v(y1) v(y1_b) v(y2) v(y2_b) v(bs) v(cmp_p) v(cmp_n) v(vdd) v(vss) v(xdut.set) v(xdut.reset)
tran 0.02n 2.48u

* per-cycle decisions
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
let cycle = 0
let clock_to_y1 = 1
let latch_to_y1 = 0
let latch_to_y2 = 0
while cycle lt 16
  let start = 0.5n + (8 * cycle + 4) * slot + 1.15n
  let early = start + 17n
  let late = start + 8 * slot - 2n
  meas tran y1_now find y1_rel at=$&early
  meas tran y1_end find y1_rel at=$&late
  meas tran y2_now find y2_rel at=$&early
  meas tran y2_end find y2_rel at=$&late
  let y1_late[cycle] = y1_end gt half
  let y2_early[cycle] = y2_now gt half
  let y2_late[cycle] = y2_end gt half
  let t_setreset = 1
  meas tran t_setreset when setreset=$&half rise=1 td=$&start
  let t_decision = t_setreset
  let before = start - 0.5n
  meas tran y1_before find y1_rel at=$&before
  meas tran y2_before find y2_rel at=$&before
  meas tran t_latch when latch_rel=$&half rise=1 td=$&before
  let y2_toggled = (y2_now gt half) ne (y2_before gt half)
  if y2_toggled
    let t_y2 = 1
    meas tran t_y2 when y2_rel=$&half cross=1 td=$&before
    if t_y2 - t_latch gt latch_to_y2
      let latch_to_y2 = t_y2 - t_latch
    end
  end
  let y1_toggled = (y1_now gt half) ne (y1_before gt half)
  if y1_toggled
    let t_y1 = 1
    meas tran t_y1 when y1_rel=$&half cross=1 td=$&start
    if t_y1 - t_latch gt latch_to_y1
      let latch_to_y1 = t_y1 - t_latch
    end
    if t_y1 gt t_decision
      let t_decision = t_y1
    end
    if t_y1 - start lt clock_to_y1
      let clock_to_y1 = t_y1 - start
    end
  end
  let decide[cycle] = t_decision - start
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
* hold margin of the y2 register
* The pass gate into the y2 register has shut once latch_b is below 10% of
* the supply, and y1 must not move before then.
let latch_b_rel = v(latch_b) - v(vss)
let tenth = supply / 10
let first_start = 0.5n + 4 * slot + 1.15n
meas tran gate_shut when latch_b_rel=$&tenth fall=1 td=$&first_start
let hold_margin_ns = (clock_to_y1 - (gate_shut - first_start)) * 1e9
let clock_to_y1_ns = clock_to_y1 * 1e9
let latch_to_y1_ns = latch_to_y1 * 1e9
let latch_to_y2_ns = latch_to_y2 * 1e9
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
  let late = 0.5n + (8 * cycle + 4) * tran1.slot + 1.15n + 8 * tran1.slot - 2n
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
echo "latch_to_y2_ns = $&latch_to_y2_ns"
echo "clock_to_y1_ns = $&clock_to_y1_ns"
echo "hold_margin_ns = $&hold_margin_ns"
echo "vin_min_v = $&vin_min_v"
echo "vin_max_v = $&vin_max_v"
echo "loop_step_errors = $loop_step_text"
.endc

.end
