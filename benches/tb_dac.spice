eurus-if DAC levels, common mode and output conductance

.include $ROOT/benches/common/env.spice

* bias currents
* The bias block is not joined yet. I_REF is vdd/4 across a res_high_po
* copy of R_REF, as in that block, so the bias follows the supply and the
* resistor corner. Every port of both DACs gets exactly I_REF.
Vref_source ref_top vss {vdd / 4}
XRref ref_top ref_sense vss sky130_fd_pr__res_high_po W=1 L=91.5 mult=1
Vref_sense ref_sense vss 0
Fone_isnk_d1 one_isnk_d1 vss Vref_sense 1
Fone_isrc_d1 vdd one_isrc_d1 Vref_sense 1
Rone_isnk_d1 one_isnk_d1 vss 20meg
Rone_isrc_d1 one_isrc_d1 vdd 20meg
Fone_isnk_d2 one_isnk_d2 vss Vref_sense 1
Fone_isrc_d2 vdd one_isrc_d2 Vref_sense 1
Rone_isnk_d2 one_isnk_d2 vss 20meg
Rone_isrc_d2 one_isrc_d2 vdd 20meg
Fzero_isnk_d1 zero_isnk_d1 vss Vref_sense 1
Fzero_isrc_d1 vdd zero_isrc_d1 Vref_sense 1
Rzero_isnk_d1 zero_isnk_d1 vss 20meg
Rzero_isrc_d1 zero_isrc_d1 vdd 20meg
Fzero_isnk_d2 zero_isnk_d2 vss Vref_sense 1
Fzero_isrc_d2 vdd zero_isrc_d2 Vref_sense 1
Rzero_isnk_d2 zero_isnk_d2 vss 20meg
Rzero_isrc_d2 zero_isrc_d2 vdd 20meg

* codes and steering
* One DAC holds code one (y1 and y2 high) and the other code zero, through
* the resistance of a driver, both steering into the resonator nodes.
Rhigh vdd code_high 200
Rlow vss code_low 200
Vp1s p1s_source vss {vddd}
Rp1s p1s_source p1s 100
Rp1s_b vss p1s_b 100

* resonator nodes, swept together
Vnode node vss 0.85
Vone_d1_p node one_d1_p 0
Vone_d1_n node one_d1_n 0
Vone_d2_p node one_d2_p 0
Vone_d2_n node one_d2_n 0
Vzero_d1_p node zero_d1_p 0
Vzero_d1_n node zero_d1_n 0
Vzero_d2_p node zero_d2_p 0
Vzero_d2_n node zero_d2_n 0

Xone code_high code_low code_high code_low p1s p1s_b one_d1_p one_d1_n one_d2_p one_d2_n
+ one_isnk_d1 one_isrc_d1 one_isnk_d2 one_isrc_d2 vdd vss dac
Xzero code_low code_high code_low code_high p1s p1s_b zero_d1_p zero_d1_n zero_d2_p zero_d2_n
+ zero_isnk_d1 zero_isrc_d1 zero_isnk_d2 zero_isrc_d2 vdd vss dac

.control
set num_threads=1

* sweep
* The nodes are swept over the resonator range, 0.75 to 0.95 V, with 50 mV
* more at both ends. Currents are counted into the resonator.
dc Vnode 0.7 1.0 0.01
let i_ref = abs(i(vref_sense))
foreach code one zero
  foreach side d1_p d1_n d2_p d2_n
    let {$code}_{$side} = -i(v{$code}_{$side})
  end
end

* levels and common mode over 0.75 to 0.95 V
* Indices 5 to 25 of the sweep are 0.75 to 0.95 V.
let level1 = (one_d1_p - one_d1_n - zero_d1_p + zero_d1_n) / 4
let level2 = (one_d2_p - one_d2_n - zero_d2_p + zero_d2_n) / 4
let error1 = abs(level1 / i_ref - 1) * 100
let error2 = abs(level2 / (i_ref / 4) - 1) * 100
let out1_error_pct = vecmax(error1[5,25])
let out2_error_pct = vecmax(error2[5,25])
let cm_residue = 0
foreach code one zero
  foreach dac d1 d2
    let cm = abs({$code}_{$dac}_p + {$code}_{$dac}_n) / 2
    let cm_here = vecmax(cm[5,25])
    if cm_here gt cm_residue
      let cm_residue = cm_here
    end
  end
end
let cm_residue_ua = cm_residue * 1e6

* output conductance, steepest of the eight outputs
let gout = 0
foreach code one zero
  foreach side d1_p d1_n d2_p d2_n
    let slope = abs(deriv({$code}_{$side}))
    let steepest = vecmax(slope[5,25])
    if steepest gt gout
      let gout = steepest
    end
  end
end
let gout_ns = gout * 1e9
let i_ref_ua = i_ref[15] * 1e6
let out1_ua = level1[15] * 1e6
let out2_ua = level2[15] * 1e6

echo "out1_error_pct = $&out1_error_pct"
echo "out2_error_pct = $&out2_error_pct"
echo "cm_residue_ua = $&cm_residue_ua"
echo "gout_ns = $&gout_ns"
echo "i_ref_ua = $&i_ref_ua"
echo "out1_ua = $&out1_ua"
echo "out2_ua = $&out2_ua"
.endc

.end
