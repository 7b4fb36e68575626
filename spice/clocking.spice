* clocking: clock generator, co-simulated, and its drivers on vddd
* The bridges only join the logic to clock_drivers, whose gates drive every
* switch. The models are in the benches' cosim include.

.subckt clocking clk4x rst_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b latch latch_b take shift shift_b
+ vddd vss

* inputs follow clock_gen's port order
aclock_in [%vd(clk4x vss) %vd(rst_n vss)] [clk4x_d rst_n_d] clock_in_bridge
aclock_gen [clk4x_d rst_n_d] [p1m_d p2m_d p1s_d p2s_d latch_d shift_d] clock_gen_logic
aclock_out [p1m_d p2m_d p1s_d p2s_d latch_d shift_d] [%vd(p1m_i vss) %vd(p2m_i vss) %vd(p1s_i vss)
+ %vd(p2s_i vss) %vd(latch_i vss) %vd(shift_i vss)] clock_out_bridge

xclock_drivers p1m_i p2m_i p1s_i p2s_i latch_i shift_i p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b latch
+ latch_b take shift shift_b vddd vss clock_drivers

.ends clocking
