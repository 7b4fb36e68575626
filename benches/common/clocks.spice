* Clock path of every clocked bench, included after env.spice

.include $ROOT/benches/common/cosim.spice
.include $ROOT/spice/clocking.spice

xclocking clk4x rst_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b latch latch_b take shift shift_b vddd vss
+ clocking
