* State monitor of every memory pair, outside the IP
* Each replica sees its cell's gate and memory drain against the cell's own
* vss through VCVS, so ground bounce is not read as signal. The ratio
* (i_p - i_n) / (i_p + i_n) is the pair's signal over its bias. It is tracked
* while the pair holds and the partner samples, and held for the reading.

.subckt pair_state gate_p gate_n drain_p drain_n vss track held w=40 l=4 nf=4
Egate_p replica_gate_p 0 gate_p vss 1
Egate_n replica_gate_n 0 gate_n vss 1
Edrain_p replica_drain_p 0 drain_p vss 1
Edrain_n replica_drain_n 0 drain_n vss 1
Vsense_p replica_drain_p sense_p 0
Vsense_n replica_drain_n sense_n 0
Xreplica_p sense_p replica_gate_p 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}
+ ad={w * 0.29} as={w * 0.29} pd={2 * (w + nf * 0.29)} ps={2 * (w + nf * 0.29)}
Xreplica_n sense_n replica_gate_n 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} nf={nf}
+ ad={w * 0.29} as={w * 0.29} pd={2 * (w + nf * 0.29)} ps={2 * (w + nf * 0.29)}
* The ratio stays signed with a smooth denominator, and the track switch is a
* tanh conductance, because abs(), a 1 pA guard and an ideal switch stopped
* gear runs with a time step too small. Readers take its magnitude.
Bratio ratio 0 V = (i(Vsense_p) - i(Vsense_n)) / sqrt((i(Vsense_p) + i(Vsense_n))**2 + 1e-14)
Btrack ratio held I = (v(ratio) - v(held)) * 0.05 * (1 + tanh((v(track, vss) - {vddd / 2}) / 0.05))
Chold held 0 1p
Rhold held 0 1e12
.ends pair_state

* resonator 1: A1 and B2 hold while p2m samples their partners, A2 and B1 while p1m does
xstate_r1a1 xdut.xres1.ga1_p xdut.xres1.ga1_n xdut.xres1.xa1.xp xdut.xres1.xa1.xn vss xdut.p2m ratio_r1a1 pair_state
xstate_r1a2 xdut.xres1.ga2_p xdut.xres1.ga2_n xdut.xres1.xa2.xp xdut.xres1.xa2.xn vss xdut.p1m ratio_r1a2 pair_state
xstate_r1b1 xdut.xres1.gb1_p xdut.xres1.gb1_n xdut.xres1.xb1.xp xdut.xres1.xb1.xn vss xdut.p1m ratio_r1b1 pair_state
xstate_r1b2 xdut.xres1.gb2_p xdut.xres1.gb2_n xdut.xres1.xb2.xp xdut.xres1.xb2.xn vss xdut.p2m ratio_r1b2 pair_state

* resonator 2, memory devices a quarter of resonator 1's
xstate_r2a1 xdut.xres2.ga1_p xdut.xres2.ga1_n xdut.xres2.xa1.xp xdut.xres2.xa1.xn vss xdut.p2m ratio_r2a1 pair_state w=10 l=4 nf=1
xstate_r2a2 xdut.xres2.ga2_p xdut.xres2.ga2_n xdut.xres2.xa2.xp xdut.xres2.xa2.xn vss xdut.p1m ratio_r2a2 pair_state w=10 l=4 nf=1
xstate_r2b1 xdut.xres2.gb1_p xdut.xres2.gb1_n xdut.xres2.xb1.xp xdut.xres2.xb1.xn vss xdut.p1m ratio_r2b1 pair_state w=10 l=4 nf=1
xstate_r2b2 xdut.xres2.gb2_p xdut.xres2.gb2_n xdut.xres2.xb2.xp xdut.xres2.xb2.xn vss xdut.p2m ratio_r2b2 pair_state w=10 l=4 nf=1
