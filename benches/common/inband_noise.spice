* In-band noise of a long run with no input, read from the bitstream
* Included last by tb_aggressor_on and tb_aggressor_off. The noise is the
* Blackman-Harris power spectrum summed over the DFT bins within 5 kHz of fs/4
* (in_band) and within 50 kHz (near_band), in dB of a full-scale sine.

.param tone_amplitude = 0

.control
set num_threads=1

* timing, as in tb_modulator, over 1200 clocks
let clock = 1 / 6.67e6
let clk4x_period = clock / 4
let read_start = 0.5n + 5 * clk4x_period + clock + clk4x_period / 4
let read_stop = read_start + 1199.5 * clock
let window_start = read_start + 80 * clock

save v(bs) v(vdd) v(vss)
tran $&clock $&read_stop $&window_start
rusage time

* bits over clocks 80 to 1199
linearize v(bs) v(vdd) v(vss)
let level = (v(bs) - v(vss)) / (v(vdd) - v(vss))
let bits = 2 * (level gt 0.5) - 1
let count = length(bits)
let index = vector(count)
let phase = 2 * pi * index / (count - 1)
let weight = 0.35875 - 0.48829 * cos(phase) + 0.14128 * cos(2 * phase) - 0.01168 * cos(3 * phase)
let weight_power = mean(weight * weight) * count
let unknown = mean((level gt 0.2) * (level lt 0.8)) * count

* one-sided power of each bin as a share of a full-scale sine's 0.5
let in_band = 0
let near_band = 0
let bin = -9
let bin_hz = 6.67e6 / count
while bin <= 9
  let ratio = (6.67e6 / 4 + bin * bin_hz) / 6.67e6
  let real = mean(weight * bits * cos(2 * pi * ratio * index)) * count
  let imag = mean(weight * bits * sin(2 * pi * ratio * index)) * count
  let power = 2 * (real * real + imag * imag) / (count * weight_power) / 0.5
  if abs(bin * bin_hz) le 5e3
    let in_band = in_band + power
  end
  if abs(bin * bin_hz) le 50e3
    let near_band = near_band + power
  end
  let bin = bin + 1
end
let in_band_dbfs = 10 * log10(in_band)
let near_band_dbfs = 10 * log10(near_band)
echo "samples = $&count"
echo "unknown_bits = $&unknown"
echo "in_band_dbfs = $&in_band_dbfs"
echo "near_band_dbfs = $&near_band_dbfs"
.endc
