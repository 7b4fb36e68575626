* resonator2: LDI pair of resonator 2, a quarter of resonator 1

.subckt resonator2 in_p in_n out_p out_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b
+ ib0 ib1 ib2 vdd vss

* integrator A, both cells on the input node
* MIM by position: A1 carries one copy, A2 none, so A2 gets the most MIM.
* The cascode-gate MIM (ccas_w) stands in for the copies' gates on A2 and B2,
* which carry none, so their regulation loops cross over as low as A1's and B1's.
XA1 in_p in_n ga1_p ga1_n ca1_p ca1_n vcm_a1 p1m p1m_b vref vbn ib0 ib1 vbf vdd vss memcell_r2 cmim_w=17.9 ccas_w=2
XA2 in_p in_n ga2_p ga2_n ca2_p ca2_n vcm_a2 p2m p2m_b vref vbn ib0 ib1 vbf vdd vss memcell_r2 cmim_w=20.5

* integrator B
* B1 carries the two k1 units and the comparator copy (four units of gate in
* all), so its own MIM is small and the others take more than in resonator 1
XB1 nb_p nb_n gb1_p gb1_n cb1_p cb1_n vcm_b1 p2m p2m_b vref vbn ib0 ib1 vbf vdd vss memcell_r2 cmim_w=11.1 ccas_w=2
XB2 nb_p nb_n gb2_p gb2_n cb2_p cb2_n vcm_b2 p1m p1m_b vref vbn ib0 ib1 vbf vdd vss memcell_r2 cmim_w=20.5

* copies on the holding cells A1 and B1
* k2 enters B crossed, so the loop carries one inversion
XM ga1_p ga1_n ca1_p ca1_n vcm_a1 gb1_p gb1_n cb1_p cb1_n vcm_b1 in_p in_n nb_n nb_p out_p out_n
+ p1s p1s_b p2s p2s_b ib0 ib1 ib2 vbn vref vbf vdd vss mirror_r2

.ends resonator2
