* resonator1: LDI pair of resonator 1, four memory cells and their copies

.subckt resonator1 in_p in_n out_p out_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b
+ vbp vbpc vbpa vdd vss

* integrator A: A1 samples on p1m, A2 on p2m, both on the input node
XA1 in_p in_n ga1_p ga1_n p1m p1m_b vref vbn vbpc vbpa vdd vss memcell_r1
XA2 in_p in_n ga2_p ga2_n p2m p2m_b vref vbn vbpc vbpa vdd vss memcell_r1

* integrator B: B1 samples on p2m, B2 on p1m
XB1 nb_p nb_n gb1_p gb1_n p2m p2m_b vref vbn vbpc vbpa vdd vss memcell_r1
XB2 nb_p nb_n gb2_p gb2_n p1m p1m_b vref vbn vbpc vbpa vdd vss memcell_r1

* copies on the holding cells A1 and B1
* k1 = 2 from B1 into A uninverted (a copy sinks its state), k2 = 1 from A1 into B crossed,
* so the loop carries one inversion
XM ga1_p ga1_n gb1_p gb1_n in_p in_n nb_n nb_p out_p out_n p1s p1s_b p2s p2s_b
+ vbp vbpc vbpa vref vbn vdd vss mirror_r1

.ends resonator1
