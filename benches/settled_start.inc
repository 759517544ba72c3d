* SETTLED START
* The whole sensor's operating point does not converge at 27 C and below on
* ss, or at 0 C and below on tt, from ngspice's own guess: Newton fails and
* every stepping method folds back on the self-biased bandgap. Every node
* therefore gets a starting guess near -20 C, interpolated from solved
* operating points at tt, -40 and 27 C. Nodes that follow a supply are
* offsets from it, and the V-to-I nodes move to their force-mode values
* (1.0 V at 27 C) with start_force. Refresh the values when a block changes.
* A stale guess shows as a slow operating point (ngspice's transient
* fallback) or as a run that ends in NaN and gives no figure.
* Nodes inside the oscillator core's comparators and latch carry the names of
* its extracted netlist (xcmph_a1 for xcmph.a1), which the sign-off simulates;
* a run on the core's schematic ignores those guesses with a warning.
* The including deck sets supply (the avdd of the run), start_force (1 in
* force mode) and start_vin (the V-to-I input, vptat or the force voltage).
.include benches/settled_blocks.inc
.include benches/settled_site.inc
.include benches/settled_level_site.inc
.include benches/settled_core.inc
