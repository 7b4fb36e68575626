Design review
=============

The plan of eurus-if was reviewed before design work, again after its changes, and the first landed cells were reviewed from their netlists. Each line below is one failing case that the review showed, with its severity, what was done about it and the test or run that now covers it. Rows marked "project row" are rows of ``signoff/eurus_if.toml`` that are held like the specification's own once met. Every figure quoted comes from the schematic unless it says otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Copies on each integrator's second cell give either two delays in the loop (poles at 1.73) or a read of a cell that is still settling.
     - fatal
     - Copies sit on each integrator's first cell, which holds while its partner samples: A1 and B2 sample on p1m, A2 and B1 on p2m.
     - tb_resonator (resonator1_peak, resonator2_peak, pole radii) at every corner
   * - O2
     - The loop-delay rule admitted a phase map whose loop polynomial has roots outside the unit circle.
     - serious
     - One map is fixed: the comparator latches on resonator 2's held B1 copy from e4 to e5, DAC out2 uses y[n-1] and DAC out1 y[n-2] from a second latch.
     - tb_modulator (modulator_tone, modulator_state) at every corner
   * - O3, B2
     - Noise was counted for one sampled device a cell side, 2.5 to 7 times too little.
     - fatal
     - Noise is counted at each sampling node, with the held partner, copies, bias sources and B's inputs twice; J1 was raised to 96 uA.
     - tb_noise (sampled noise per node and device group, table in doc/design_notes.md: 57.1 dB at -6 dBFS at typical, 56.4 dB at slow_cold); tb_model (peak_sndr), not built yet and on the pending list
   * - O4
     - Replicas sensing against bench ground read an 85 mV bounce as clipping.
     - serious
     - Each replica senses its cell's gate and drain against the cell's own vss through VCVS, and the ratio is sampled while the pair holds.
     - tb_modulator (state_ratio) with the aggressor on; a recorded 1200-clock run with the aggressor on and off outside CI, in-band noise compared in doc/design_notes.md (-53.4 and -53.1 dBFS within 50 kHz of fs/4)
   * - O5
     - The buffer's bias had no sink, so the common mode at resonator 1's input grew every clock.
     - serious
     - Every output cancels its bias at its own output, and the DAC has zero common mode.
     - tb_loops (integrator_cm_gain, project row); tb_modulator state rows; tb_buffer's common-mode residue
   * - L1
     - Standard switches and a folded PMOS cascode do not conduct at slow_cold.
     - fatal
     - Native memory switches, and the memory cell's margin table at slow_cold first.
     - the margin table in doc/design_notes.md; tb_memcell at slow_cold
   * - L2
     - Settling was budgeted at J, but the -6 dBFS record takes a memory side to 0.28 J, where tau is almost three times longer.
     - serious
     - Settling is required at the lowest current of the record.
     - tb_memcell (settle_error_pct)
   * - L3
     - A memory phase opened on the edge where the other steering closed, so buffer skew could close a path onto a sampling cell.
     - serious
     - clock_drivers gates each steering rising edge with the buffered complement of the opposite memory phase.
     - tb_clocks (clock_gap, project row) at every corner
   * - L4
     - An 8 kHz V_REF filter made the reference too slow to start at slow_cold.
     - minor
     - A corner between 15 and 20 kHz.
     - tb_bias_start (bias_startup) at every corner
   * - L5
     - A single-ended input sampled the bond bounce through R_in.
     - minor
     - A vin_ref pin through a matched R_in, returned to the source's ground.
     - a recorded 1200-clock run with the aggressor on and off, outside CI (no measurable in-band change, doc/design_notes.md)
   * - B1
     - With every node on the old budget the resonance landed 1.19% low and both NTF zeros left the band.
     - fatal
     - Targets from the SNDR row: 0.15% node loss with copies, 0.1% copy ratio, resonance within 0.25%, pole radius at least 0.997.
     - tb_memcell (node_loss_pct), tb_resonator (pole radii)
   * - B3
     - A regulation branch carrying signal would slew for most of the window.
     - serious
     - The regulation stage carries no signal current and is biased at about 0.1 J for slew.
     - tb_memcell settling with the largest step; tb_modulator (power)
   * - B4
     - 400-clock runs of the whole modulator would miss CI's time.
     - serious
     - A 40-clock pilot first (425 s at slow_cold, 166 s once ngspice's trtol for XSPICE circuits was restored to 7), only the needed nodes saved, minutes set on the long benches. Not met: a converged 400-clock run (gear at trtol 7) takes 23 to 31 minutes of one core against 12, and a study of 25 settings found none near 12 minutes that converges, so the budget is on the pending list.
     - the pilot and each long run's CPU time in doc/design_notes.md
   * - C1
     - Copy mismatch at L = 1 um moves the resonance past both rows while every locked row passes.
     - fatal
     - Memory and copy devices at L = 4 um.
     - tb_copies over 30 fixed-seed samples (res1_k1k2_mean, res1_k1k2_3sigma, res2_k1k2_mean, res2_k1k2_3sigma, project rows)
   * - C2
     - Settling is worst at slow and hot, a crossing that no corner covers.
     - serious
     - tau set at that crossing.
     - tb_memcell at slow_cold with temp = 85 (project row)
   * - C3
     - The regulation stages were missing from the power budget.
     - serious
     - 0.1 J a stage, counted with CMFB and local bias.
     - tb_modulator (power)
   * - C4
     - The y[n-2] latch, which needs no decision, could switch DAC out1 into a sampling A1 on the shared edge e4.
     - serious
     - The latch edge is gated by the buffered complement of p1m taken at the memory switches (0.31 to 0.57 ns of gap over the corners).
     - tb_clocks (clock_gap includes p1m's fall to the latch rise)
   * - P1
     - The long memory device closed the memory drain's window at the hot corners.
     - fatal
     - The margin table at every corner and both hot crossings; native memory switches.
     - the margin table; tb_memcell at fast_hot on 1.71 V
   * - P2
     - Resonator 2's copies mismatch twice as much, and no row sampled them.
     - serious
     - Accepted, with its own k1 k2 rows.
     - tb_copies (res2_k1k2_mean, res2_k1k2_3sigma)
   * - P3
     - sigma(k1 k2) was understated, and five samples cannot show 3 sigma.
     - minor
     - 30 samples judged as mean and 3 sigma.
     - tb_copies
   * - P4
     - Equal tau held only at nominal capacitance.
     - serious
     - MIM sized by position through a subcircuit parameter, for equal tau at the slow and hot crossing.
     - tb_memcell's crossing row on the A2 position
   * - P5
     - The new rows broke CI's time budget.
     - serious
     - A DC copy bench instead of impulse samples.
     - CI wall time in the notes

Findings on the first landed cells
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Copies and memory devices at 16/1 um have a copy-ratio sigma of 1%.
     - fatal
     - Memory and copy units both nfet_01v8 40/4.
     - tb_copies (res1_k1k2_mean, res1_k1k2_3sigma, project rows)
   * - D2
     - The memory device ran at gm/J of 8.9, with more noise and mismatch than needed.
     - serious
     - nfet_01v8 40/4 at gm/J near 6.6; 32/4 left 2 mV of drain margin at fast_hot and 1.8 J.
     - the margin table and the tau table in doc/design_notes.md
   * - D3
     - A 2 uA regulation pull-up slews the cascode gate for 7.5 ns.
     - serious
     - About 0.1 J a stage.
     - tb_memcell settling with the largest step
   * - D4
     - The landed cell regulated with an NMOS common-source stage, not the folded one the specification names.
     - serious
     - The regulation stage is folded: an NMOS device senses the memory drain and its current is folded into the source of a PMOS common-gate device whose drain, loaded by a 0.1 J sink, drives the cascode gate. The fold straight from the memory drain into the PMOS source, as first sketched, closes a positive loop.
     - tb_memcell; tb_loops (loop_phase_margin)
   * - D5
     - Every cell had the same MIM while only A1 and B1 carry copies.
     - serious
     - MIM by position through the cell's cmim_w parameter.
     - tb_memcell's crossing row
   * - D6
     - No bench, note, README or CI had landed.
     - process
     - Each block lands with its bench.
     - this project's history
   * - D7
     - The 1/8 output copy's regulation loop oscillated near 300 MHz.
     - fatal
     - No copy has a loop of its own: each copy takes its cell's cascode gate and CMFB node.
     - tb_loops (loop_phase_margin, every cell and copy in both phases)
   * - D8
     - The resonator core was slightly lossy, pole radius 0.996.
     - minor
     - Not yet: the pole radius is 0.996 with the real clock path, still short of 0.997, and the node loss at the hot corners is over 0.15%.
     - tb_resonator (res1_pole_radius, res2_pole_radius) and tb_memcell (memcell_node_loss), both on the pending list

Findings on the first whole circuit
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise budget took a channel-noise factor near 1, where the kit's nfet_01v8 has 2.1 to 2.3, so tb_noise read 57.1 dB at -6 dBFS at typical and 56.4 dB at slow_cold and the peak near 58.9 dB at slow_cold.
     - fatal
     - Budget redone with the kit's factors and a target of 58 dB at -6 dBFS at every corner and at slow and hot. Not met yet: spending the crossing's settling margin on MIM gave 0.28 dB (attempt 1, not kept); the 73.4 ns memory window with every MIM grown for 1.28 times the gate capacitance gave 0.88 to 1.00 dB (attempt 2), 0.59 dB short at slow_cold, where B1's settling at slow and hot stops the MIM.
     - tb_noise (noise_snr, noise_snr_hot, project rows on the pending list: 58.08, 57.41 and 58.92 dB, 57.56 dB at slow and hot); tb_model (peak_sndr), not built yet
   * - R2
     - Power was 5.43 mW at typical against 5 mW.
     - serious
     - Current to come from resonator 2 and the overhead blocks first, towards 4.8 mW. Not met yet: resonator 2's bias lines at half current cost it 0.010 of pole radius at fast_hot and were undone (third attempt).
     - tb_modulator (power, on the pending list at 5.43 mW)
   * - R3
     - A half-scale resonator 2 kept its switch size while its MIM halved and grew (pole radius 1.0012 at fast_hot), and the 0.997 floor passed it.
     - serious
     - Both radii held at most 1 at every corner; a scaled resonator keeps its switch charge in proportion to its MIM.
     - tb_resonator (res1_pole_radius_max, res2_pole_radius_max, project rows)
   * - R4
     - The loss rows look binding but are not: a clock-level model gives 93 dB SQNDR at a radius of 0.996.
     - minor
     - The 0.997 radius and 0.15% node-loss rows stay on the pending list; effort goes to noise and power.
     - tb_resonator, tb_memcell (pending rows); tb_model, not built yet
   * - R5
     - The supply-tone reading with no input is set by hops between period-8 idle patterns, so one reading does not show the margin.
     - serious
     - No circuit change. tb_supply is to print its largest state ratio in both mismatch samples; scripts/tone.tcl prints it for a supply run that saved the states, but the bench with the state monitor attached has not finished a run yet.
     - supply_state on the pending list; the spread over 20 seeds waits for the model
   * - R6
     - One layout cannot carry memcell_r1's per-position parameters, and extraction renames the devices that benches read by name.
     - serious
     - Position cells with literal widths, each drawn by scripts/layout/memcell_r1.tcl from its widths, and mirror_r1 and resonator1 drawn by their own scripts; tb_memcell reads the memory devices through replicas on their nets (their channel currents) when signoff/memcell_r1.toml sets memcell_replicas, and stops when a probed net is missing; its mismatch rows read the devices by name on the schematic.
     - signoff run signoff/memcell_r1.toml (drc, lvs, pex 4 of 4; ratio, settling and injection rows met extracted; SIGNOFF PASS in a run of this design); signoff run signoff/resonator1.toml (resonator1 drawn whole, drc, lvs, pex; its row held open while resonator 2 and the clock path in its bench are undrawn)
   * - R7
     - The routed clock generator's delays are not in the co-simulated benches.
     - minor
     - Not yet: tb_clocks on the routed netlist belongs with the flow's tests.
     - pending (tests_clock_flow)
   * - R8
     - The steering switches' channel noise reads NaN in the kit's nfet_03v3_nvt and is left out of tb_noise.
     - minor
     - One recorded run with the switches swapped for nfet_01v8_lvt of the same size: the SNR at -6 dBFS moved by less than 0.05 dB at typical and slow_cold.
     - doc/design_notes.md, Steering-switch noise
   * - R9
     - y[n-2] took y[n-1] through a hold race with 0.21 ns of margin at fast_hot.
     - serious
     - y[n-1] takes the decision on take, latch gated by p1m_b at the memory switches; y[n-2] is a master open from e0 to e3 and a slave on a shift phase of its own at e6, so each latch shuts a slot before its input moves.
     - signoff sim signoff/eurus_if.toml tb_comparator at typical, slow_cold and fast_hot, schematic (comparator_register_hold: 19.37 ns least, lag and decision errors 0), and tb_clocks at the same corners (clock_take_gap: 0.285 ns least, clock_gap, clock_edges)

Findings on the changes after the first circuit
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P6
     - The incremental levers give about 0.93 dB at slow_cold against the 1.6 dB needed within 4.8 mW.
     - serious
     - The memory phases meet at e0 and e4, kept apart by the drivers' interlocks, for a window of 73.4 to 74.1 ns; the MIM grew 1.28 times with it (tb_memcell on the new map: B1's settling 0.292% of 0.35% at slow and hot).
     - signoff sim signoff/eurus_if.toml tb_clocks at typical, slow_cold and fast_hot, schematic (clock_gap 0.285 ns least, clock_edges 0) for the window; tb_noise rows and memory_window on the pending list for the noise
   * - P7
     - lvt memory devices close the memory drain's window (sum near 61 mV at fast_hot).
     - serious
     - No lvt memory devices or copies; the window sum is in the margin table at every corner.
     - margin table in doc/design_notes.md; tb_memcell (memcell_ratio_low_supply)
   * - P8
     - A higher full scale against J lowers the peak SNDR, because resonator 1's A state reaches the clip first.
     - serious
     - Full scale kept at 30 uA against J1 = 96 uA.
     - tb_model (peak level and largest state), not built yet
   * - P9
     - The flat extraction renames the nets that benches probe inside cells, and ngspice makes a missing node silently.
     - serious
     - The cell scripts label every net that a bench probes in the top cell (resonator1.tcl also labels the 59 inner nets that other benches probe), and tb_memcell stops when a probed memory drain is missing. The models configuration does not list the drawn cells yet: its benches that include resonator 1 run the schematic.
     - signoff run signoff/memcell_r1.toml (tb_memcell on the extraction); signoff run signoff/resonator1.toml; pending (layout_memcell, models_resonator1_layout)
   * - P10
     - One drawn memcell_r1 cannot take tb_memcell's per-position widths.
     - serious
     - Position cells memcell_r1_a1, memcell_r1_a2 (also B2) and memcell_r1_b1 with literal widths, written by make from memcell_r1's netlist so that probed names stay; resonator1 and tb_memcell instantiate them without parameters.
     - tb_memcell, tb_resonator; signoff run signoff/memcell_r1.toml (the three positions drawn, DRC and LVS clean)
   * - P11
     - A resonance 1% low moves the NTF zeros 16.7 kHz, not 14 kHz.
     - minor
     - Figure corrected in the plan.
     - none needed
   * - P12
     - The plan sized around a 32/4 unit while the cell is 40/4.
     - minor
     - Figures corrected in the plan.
     - none needed
   * - P13
     - The plan cited locked limits that were not in the lock.
     - minor
     - Both limits files are locked and copied.
     - signoff lock (memcell_r1, resonator1)
   * - P14
     - B1's cascode gate carries three copies' cascodes, but the crossing settling row ran at A2 only.
     - minor
     - tb_memcell runs a second circuit with B1 and mirror_r1 on its gates; the crossing settling row runs at A2 and at B1, both on the settling envelope at the end of the window.
     - signoff sim signoff/eurus_if.toml tb_memcell at slow_cold with 85 C, schematic (memcell_settle_hot 0.101%, memcell_settle_b1_hot 0.292% of 0.35%)
