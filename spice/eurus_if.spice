* eurus_if: modulator top level

.subckt eurus_if vin vin_ref clk4x rst_n bs vdd vddd vss

* clock generator, co-simulated, and its drivers
xclocking clk4x rst_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b latch latch_b take shift shift_b vddd vss
+ clocking

* reference and bias currents
xbias vdd vss ib_r1_0 ib_r1_1 ib_r1_2 ib_r2_0 ib_r2_1 ib_r2_2 isnk_d1 isrc_d1 isnk_d2 isrc_d2
+ isnk_c isrc_c isnk_b bias

* input
xbuffer vin vin_ref a_p a_n p1s p1s_b vdd vss isnk_b buffer

* loop filter
xres1 a_p a_n c_p c_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b ib_r1_0 ib_r1_1 ib_r1_2 vdd vss
+ resonator1
xres2 c_p c_n q_p q_n p1m p1m_b p2m p2m_b p1s p1s_b p2s p2s_b ib_r2_0 ib_r2_1 ib_r2_2 vdd vss
+ resonator2

* quantiser and feedback
* The DAC's outputs enter the resonator nodes crossed. With the comparator's
* sense and the inverting 0.125 copy into resonator 2 as they are, this is
* the feedback sign that makes the loop stable (the loop equations of the
* architecture's Loop and scaling section, fitted clock by clock to a
* schematic run); uncrossed, the states grow to the cells' bias within five
* clocks.
xcomparator q_p q_n latch latch_b take shift shift_b p1s p1s_b y1 y1_b y2 y2_b bs isnk_c isrc_c vdd vss comparator
xdac y1 y1_b y2 y2_b p1s p1s_b a_n a_p c_n c_p isnk_d1 isrc_d1 isnk_d2 isrc_d2 vdd vss dac

.ends eurus_if
