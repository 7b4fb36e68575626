eurus-if in-band noise with the aggressor on, no input, 1200 clocks

.include $ROOT/benches/common/modulator.spice
.param aggressor_gain = 1
.include $ROOT/benches/common/inband_noise.spice

.end
