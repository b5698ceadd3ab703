# Absolute full scale was not checked

Every row of the plan compared the DAC with itself. The ramp judged each code against its own endpoint line, linearity divided by its own swing, fsratio took a ratio, and settle and rangestep compared with their own final values. A wrong LSB current passed them all.

The case was shown on a copy of the project whose reference diode XND in odisyn_bias has 6 units in place of 5. `signoff sim signoff/odisyn.toml fsratio --corner tt_1v20_27c` on that copy printed a high-range full scale of 321.6 uA, 16% below 382.5 uA, and a ratio of 3.995, which passes fs_ratio.

Fix: the ramp's judge in tools/linearity.py counts code 0 as wrong when I+ minus I- lies more than 3% from -382.5 uA (high range) or -95.6 uA (low range), and code 255 when it lies more than 3% from +382.5 uA or +95.6 uA, and it prints the full scale and the larger endpoint error. The project's configuration holds that error as its own row, full_scale, at every corner and both ranges, on the same ramp runs. On the copy with 6 units, `signoff sim signoff/odisyn.toml ramp --corner tt_1v20_27c --at range_high=1` printed wrong_codes = 2 (codes 0 and 255) and full_scale_error_pct = 15.9, so function_tt and function miss. The design itself gave at most 1.8% over the three corners in `signoff run signoff/odisyn.toml`. The copy was not kept, and no planted fault stands for this case yet.
