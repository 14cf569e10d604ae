# sintap — design notes

Each design failure met while building sintap, with its cause and its fix. Figures are schematic
(every block simulated from its SPICE netlist; nothing is drawn yet) unless a note says otherwise,
and each names the run that showed it.

## Whole circuit

1. **Top bench: the SAR never left its unknown state; code 0, no oscillation.** The first top run
   raised EN at 10 ns, before the first CLK edge at 20 ns. The SAR's flops reset asynchronously on
   EN's falling edge, and in the co-simulation EN is low from time 0 with no edge, so no flop was
   reset; the outputs stayed at 0 V (code 0, tail off) for the whole 600 ns. A real flop with its
   reset held low is reset; the RTL simulation only acts on an edge. Fix (bench): CLK runs from
   2.5 ns and EN rises at 30 ns, so the SAR sees clock edges with EN low and resets, as it does
   on a chip whose clock runs before enable. Run: `signoff sim signoff/sintap.toml top --corner tt`.
2. **Transient cost.** A whole-macro transient takes ~6.7 ms of CPU per time point at ~6 ps steps
   (step set by the 2.4 GHz carrier, not by tolerances: reltol 1e-3 or 1e-4, trtol 7 or 20, gear or
   trapezoidal all gave 3,220-3,290 points for 20 ns of the startup deck). Half of the time per
   point is the kit's 24 r3_cmc resistors (rppd, rhigh): the same 20 ns took 12.0 s with them
   replaced by ideal resistors and 22.1 s with the kit's (a diagnostic copy in a scratch folder;
   the benches keep the kit's resistors). The top bench therefore takes ~14 minutes a corner,
   over the architecture's 8-minute budget (R8); recorded in the datasheet's run record.
3. **Tail DAC netlist.** The first netlist had 31 unit NMOS instances. A bit is now one device
   of 2^k units' width (a separate instance per bit): the kit draws threshold and mobility
   mismatch with sigma proportional to 1/sqrt(w l m), so one wide device has the statistics of
   2^k units. The change moved the oscillator's amplitude by -0.5 % (0.8035 to 0.7996 V) and its
   frequency by -0.02 % in an 80 ns scratch run of core, DAC and buffer on an ideal placeholder
   tank; it did not make that run faster (34.0 s against 32.9 s).

## Estimator and measurements

4. **Test of falling crossings.** A test that took the first falling crossing of a sine starting
   at phase 0 found the crossing one period late: at t = 0.5 ns the sampled sine was already at
   -1e-16 on one side. Fix: the test's sine starts at phase 0.3 rad, and the expected crossing
   is computed from that phase.
5. **pn bench, first runs.** (a) `meas ... when z=zpk` never meets the exact maximum: the peak's
   frequency is now read from the `at=` of `meas ... max`. (b) The AC drive pushed 0.5 A into CP
   and pulled 0.5 A from CN, so v(CP) - v(CN) read half the differential impedance (151 ohm
   for 302): both sources now carry 1 A. (c) The operating point with EN high failed ('timestep
   too small') with the comparator clock low, its latch metastable: CLK is held high (reset) in
   the small-signal decks. (d) The FM-noise output named a node xdut.vtune that doesn't exist
   (VTUNE is a port: the net is the bench's vtune), leaving it floating (singular matrix).
   (e) .noise needs an input source with an AC value: a separate 1 A source into its own
   resistor serves, since only the output noise is used.
