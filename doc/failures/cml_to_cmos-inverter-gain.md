# CML-to-CMOS converter without enough gain at 4 GHz

The first converters fed the 4 GHz divider output, AC-coupled, into a chain of self-biased inverters. An inverter of this kit biased at its trip point has little overdrive, so its gain at 4 GHz was between 1.1 and 1.6 per stage, and its Miller capacitance made the coupling capacitor lose a third of the swing. Offsets grew along the chain and clk_out stayed near one rail at typical. A pseudo-differential version with a cross-coupled pair latched at slow and at fast. Two resistively loaded NMOS gain stages worked at typical and fast but not at slow, and their input loading stopped the second CML divider at the corners.

The converter now takes the divider outputs directly into a differential pair with a PMOS mirror load and a mirrored tail. That stage gives nearly rail-to-rail swing on a light input load, and a single AC-coupled self-biased inverter recentres it before the output driver. clk_out toggles at every corner at 8.0 GHz input. At slow it still fails for an 8.8 GHz input, where the 8 GHz divider gives only 0.22 V of differential swing.
