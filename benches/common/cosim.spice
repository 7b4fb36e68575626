* Co-simulation models of the clock generator

* Every bridge and the logic get their delays and edges here, because XSPICE
* would otherwise add 1 ns at each of them. The input bridge switches at one
* threshold: an input between in_low and in_high reads as unknown, and Icarus
* then sees two clock edges for every clk4x edge.
.model clock_gen_logic d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/rtl/clock_gen.vvp"]
.model clock_in_bridge adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=10p fall_delay=10p)
.model clock_out_bridge dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} t_rise=0.3n t_fall=0.3n)
