eurus-if clock path from clk4x to the switch gates, ten samples after reset

.include $ROOT/benches/common/env.spice
.include $ROOT/benches/common/clocks.spice

* switch gate loads
* Each phase carries one native device with the summed width of the switches
* that it drives in both resonators and the DAC, over a node at a typical
* resonator level, and 80 fF of routing.
Vswitch_node switch_node vss 0.85
XLp1m switch_node p1m switch_node vss sky130_fd_pr__nfet_03v3_nvt W=11.36 L=0.5 nf=4 ad=0.82 as=0.82 pd=8 ps=8
XLp1m_b switch_node p1m_b switch_node vss sky130_fd_pr__nfet_03v3_nvt W=5.68 L=0.5 nf=2 ad=0.82 as=0.82 pd=7 ps=7
XLp2m switch_node p2m switch_node vss sky130_fd_pr__nfet_03v3_nvt W=11.36 L=0.5 nf=4 ad=0.82 as=0.82 pd=8 ps=8
XLp2m_b switch_node p2m_b switch_node vss sky130_fd_pr__nfet_03v3_nvt W=5.68 L=0.5 nf=2 ad=0.82 as=0.82 pd=7 ps=7
XLp1s switch_node p1s switch_node vss sky130_fd_pr__nfet_03v3_nvt W=37 L=0.5 nf=8 ad=2.7 as=2.7 pd=25 ps=25
XLp1s_b switch_node p1s_b switch_node vss sky130_fd_pr__nfet_03v3_nvt W=25 L=0.5 nf=6 ad=1.8 as=1.8 pd=18 ps=18
XLp2s switch_node p2s switch_node vss sky130_fd_pr__nfet_03v3_nvt W=22 L=0.5 nf=5 ad=1.6 as=1.6 pd=15 ps=15
XLp2s_b switch_node p2s_b switch_node vss sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=2 ad=1.45 as=1.45 pd=12 ps=12
Cwire_p1m p1m vss 80f
Cwire_p1m_b p1m_b vss 80f
Cwire_p2m p2m vss 80f
Cwire_p2m_b p2m_b vss 80f
Cwire_p1s p1s vss 80f
Cwire_p1s_b p1s_b vss 80f
Cwire_p2s p2s vss 80f
Cwire_p2s_b p2s_b vss 80f
* comparator gates and routing
Clatch latch vss 30f
Clatch_b latch_b vss 20f
Ctake take vss 20f
Cshift shift vss 20f
Cshift_b shift_b vss 20f

.control
set num_threads=1
save v(vddd) v(vss) v(p1m) v(p1m_b) v(p2m) v(p2m_b) v(p1s) v(p1s_b) v(p2s) v(p2s_b) v(latch) v(latch_b) v(take) v(shift)
+ v(shift_b) i(vvddd) i(vaggressor_supply)
tran 20p 2.05u

* slots
* clk4x edge n is centred at 0.5 ns + n slots. Reset is released at 100 ns,
* and the third rising edge after it, edge 10, is the first e0.
let slot = 1 / (8 * 6.67e6)
let supply = v(vddd)[0]
let half = supply / 2
let first_sample = 1
let samples = 10
foreach node p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b latch latch_b take shift shift_b
  let g_$node = v($node) - v(vss)
end

* order at the switch gates
* A memory switch is open once its gate is below 0.75 V, the lowest resonator
* node, and a steering switch conducts from the same level. take and shift
* are read at 0.3 V, below any threshold of the comparator's devices. At e4
* p1m falls, then p1s falls and p2s rises, then p2m rises; e0 is the mirror.
* take must rise after p1m has fallen, and shift must sit inside the slots
* where p1s is low, so that both DAC outputs are dumped.
let switch_level = 0.75
let latch_level = 0.3
let gap_e4_p1s = 1
let gap_e4_p2s = 1
let gap_e4_p2m = 1
let gap_e0_p2s = 1
let gap_e0_p1s = 1
let gap_e0_p1m = 1
let gap_take = 1
let gap_shift = 1
let sample = first_sample
while sample lt first_sample + samples
  let e0 = 0.5n + (10 + 8 * sample) * slot - 3n
  let e4 = e0 + 4 * slot
  let e8 = e0 + 8 * slot
  meas tran t_p2m_fall when g_p2m=$&switch_level fall=1 td=$&e0
  meas tran t_p2s_fall when g_p2s=$&switch_level fall=1 td=$&e0
  meas tran t_p1s_rise when g_p1s=$&switch_level rise=1 td=$&e0
  meas tran t_p1m_rise when g_p1m=$&switch_level rise=1 td=$&e0
  meas tran t_p1m_fall when g_p1m=$&switch_level fall=1 td=$&e4
  meas tran t_p1s_fall when g_p1s=$&switch_level fall=1 td=$&e4
  meas tran t_p2s_rise when g_p2s=$&switch_level rise=1 td=$&e4
  meas tran t_p2m_rise when g_p2m=$&switch_level rise=1 td=$&e4
  meas tran t_take_rise when g_take=$&latch_level rise=1 td=$&e4
  meas tran t_shift_rise when g_shift=$&latch_level rise=1 td=$&e4
  meas tran t_shift_fall when g_shift=$&latch_level fall=1 td=$&e4
  meas tran t_p1s_next when g_p1s=$&switch_level rise=1 td=$&e8
  let gap_e4_p1s = min(gap_e4_p1s, t_p1s_fall - t_p1m_fall)
  let gap_e4_p2s = min(gap_e4_p2s, t_p2s_rise - t_p1m_fall)
  let gap_e4_p2m = min(gap_e4_p2m, min(t_p2m_rise - t_p1s_fall, t_p2m_rise - t_p2s_rise))
  let gap_e0_p2s = min(gap_e0_p2s, t_p2s_fall - t_p2m_fall)
  let gap_e0_p1s = min(gap_e0_p1s, t_p1s_rise - t_p2m_fall)
  let gap_e0_p1m = min(gap_e0_p1m, min(t_p1m_rise - t_p2s_fall, t_p1m_rise - t_p1s_rise))
  let gap_take = min(gap_take, t_take_rise - t_p1m_fall)
  let gap_shift = min(gap_shift, min(t_shift_rise - t_p1s_fall, t_p1s_next - t_shift_fall))
  let sample = sample + 1
end
let gap_memory = min(min(min(gap_e4_p1s, gap_e4_p2s), min(gap_e4_p2m, gap_e0_p2s)), min(gap_e0_p1s, gap_e0_p1m))
let gap_latch = min(gap_take, gap_shift)

* wrong edges
* Every net is read at the middle of each slot against the slot table (bits
* from e0 to e7, complements inverted), and its
* crossings of half the supply are counted against two a sample. linearize
* opens a plot of its own, so the constants are carried over as text.
set half_text = $&half
set step_text = "20p"
* take has no complement, so its own level inverted stands in for one.
let g_take_b = supply - g_take
linearize g_p1m g_p1m_b g_p2m g_p2m_b g_p1s g_p1s_b g_p2s g_p2s_b g_latch g_latch_b g_take g_take_b g_shift
+ g_shift_b
let slot = 1 / (8 * 6.67e6)
let step = $step_text
let first_sample = 1
let samples = 10
compose table_p1m values 1 1 1 1 0 0 0 0
compose table_p2m values 0 0 0 0 1 1 1 1
compose table_p1s values 1 1 1 1 0 0 0 0
compose table_p2s values 0 0 0 0 1 1 1 1
compose table_latch values 0 0 0 1 1 0 0 0
compose table_shift values 0 0 0 0 0 0 1 0
compose table_take values 0 0 0 0 1 0 0 0
let wrong_levels = 0
let wrong_crossings = 0
let from = floor((0.5n + (10 + 8 * first_sample - 0.5) * slot) / step + 0.5)
let to = floor((0.5n + (10 + 8 * (first_sample + samples) - 0.5) * slot) / step + 0.5)
foreach phase p1m p2m p1s p2s latch shift take
  let high_true = g_$phase gt $half_text
  let high_comp = g_$phase{_b} gt $half_text
  let table = table_$phase
  let sample = first_sample
  while sample lt first_sample + samples
    let index = 0
    while index lt 8
      let at = floor((0.5n + (10 + 8 * sample + index + 0.5) * slot) / step + 0.5)
      let want = table[index]
      let wrong_levels = wrong_levels + (high_true[at] ne want) + (high_comp[at] eq want)
      let index = index + 1
    end
    let sample = sample + 1
  end
  let window = high_true[from,to]
  let points = length(window)
  let changes = abs(window[1,points - 1] - window[0,points - 2])
  let wrong_crossings = wrong_crossings + abs(mean(changes) * length(changes) - 2 * samples)
  let window = high_comp[from,to]
  let changes = abs(window[1,points - 1] - window[0,points - 2])
  let wrong_crossings = wrong_crossings + abs(mean(changes) * length(changes) - 2 * samples)
end
let wrong_edges = wrong_levels + wrong_crossings
set wrong_edges_text = $&wrong_edges
set wrong_levels_text = $&wrong_levels

* steering pairs
* The upper gate of a pair is lowest where the two cross, and must stay high
* enough that the source below keeps a path.
setplot tran1
let upper_p1s = (v(p1s) + v(p1s_b) + abs(v(p1s) - v(p1s_b))) / 2 - v(vss)
let upper_p2s = (v(p2s) + v(p2s_b) + abs(v(p2s) - v(p2s_b))) / 2 - v(vss)
let window_start = 0.5n + (10 + 8 * first_sample) * slot - 3n
let window_stop = 0.5n + (10 + 8 * (first_sample + samples)) * slot - 3n
meas tran cross_p1s min upper_p1s from=$&window_start to=$&window_stop
meas tran cross_p2s min upper_p2s from=$&window_start to=$&window_stop

* slowest edge, 10 to 90 percent
let low = 0.1 * supply
let high = 0.9 * supply
let edge_max = 0
foreach node p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b latch latch_b take shift shift_b
  let g = v($node) - v(vss)
  meas tran t_rise trig g val=$&low rise=2 td=$&window_start targ g val=$&high rise=2 td=$&window_start
  meas tran t_fall trig g val=$&high fall=2 td=$&window_start targ g val=$&low fall=2 td=$&window_start
  if t_rise gt edge_max
    let edge_max = t_rise
  end
  if t_fall gt edge_max
    let edge_max = t_fall
  end
end

* clock path supply current, aggressor excluded
let iddd = -i(vvddd) - i(vaggressor_supply)
meas tran iddd_avg avg iddd from=$&window_start to=$&window_stop
let aggressor = i(vaggressor_supply)
meas tran aggressor_avg avg aggressor from=$&window_start to=$&window_stop

let min_gap_ns = min(gap_memory, gap_latch) * 1e9
let gap_memory_ns = gap_memory * 1e9
let gap_latch_ns = gap_latch * 1e9
let edge_max_ns = edge_max * 1e9
let iddd_ua = iddd_avg * 1e6
echo "min_gap_ns = $&min_gap_ns"
echo "gap_memory_ns = $&gap_memory_ns"
echo "gap_latch_ns = $&gap_latch_ns"
foreach gap gap_e4_p1s gap_e4_p2s gap_e4_p2m gap_e0_p2s gap_e0_p1s gap_e0_p1m gap_take gap_shift
  let gap_ns = $gap * 1e9
  echo "$gap{_ns} = $&gap_ns"
end
echo "wrong_edges = $wrong_edges_text"
echo "wrong_levels = $wrong_levels_text"
echo "cross_p1s_v = $&cross_p1s"
echo "cross_p2s_v = $&cross_p2s"
echo "edge_max_ns = $&edge_max_ns"
echo "iddd_ua = $&iddd_ua"
.endc

.end
