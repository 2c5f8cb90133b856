# Edge times rounded in the source

The PWL source of the pulse train was written with six significant digits. Beyond 100 ns that rounds an edge by up to 0.5 ps, which is a tenth of the phase step, and the last edge of a 26-pulse train came out 0.3 ps early. The times are now written with ten significant digits.
