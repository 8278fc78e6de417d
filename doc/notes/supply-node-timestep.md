# Timestep too small on the supply at strobe edges

With the converter deck lengthened to a second conversion, ngspice stopped at
ff_hot with "timestep too small" a few ns after a falling clock edge, where the
amplifying set joins the summing node and the CMFB refresh toggles. A bound of
0.1 ns on the step let the same runs finish, so the stop was numerical, but its
place was not found then.

The new in-core threshold bench showed it again at tt: 9.80 us into the run,
0.4 ns after a strobe edge, with ngspice naming node vdd. At that instant no
comparator was near a metastable decision (the residue was 4.5 mV from the
threshold). The core's supply node had nothing on it but device capacitance
behind the bench's 1 Ohm source, so each strobe and phase-driver edge drew its
whole current through that resistor on a node with a time constant of a few ps.

adc_core now carries 10 pF of MIM decoupling between vdd and vss, as a macro
with a clocked comparator and 60 driver cells should. The same deck then ran
to its end in 210 s. The same deck without the decoupling but with reltol=1e-5
also finished, in 329 s, with the same 26 decisions. Both runs were made
outside CI on the schematic at tt, from a copy of the signoff run folder.

## The converter stops that remained

The decoupling cured the threshold bench, but not every converter run. In the
first whole signoff run of the second conversion (a clean clone, schematic and
extracted blocks), two of 45 runs stopped with "timestep too small ... cause
unrecorded", both 2.75 ns after a clock edge at half-clock 1 of a slot: ff_hot at
0.25 LSB (3.62 us) and tt at 499.25 LSB (7.84 us). That is where the amplifying
set joins the summing node, its Cs halves close onto the references and the
previous strobe falls, the same place the earlier review had seen. No node was
named.

The tt run was repeated from a copy of its run folder, outside CI. With 2 pF of
MIM decoupling added on each reference pin it stopped at the same instant, so the
reference pins are not the cause and that decoupling was not kept. With the step
bounded at 0.25 ns instead of 0.5 ns it ran to its end and gave a code error of
-1 LSB, as the other corners do at that input. The same run showed a third stop,
in a mismatch sample (tt, 1.08 V, 499.25 LSB, sample 3, at 8.72 us), and the startup
bench, which shares the converter's fixture, stopped at ff_hot at 3.62 us. The ff_hot
converter run at 0.25 LSB and the mismatch sample, repeated from copies of their
run folders with the 0.25 ns bound, ran to their ends (codes 512 and 1009).

The next whole run, with every fast converter deck bounded at 0.25 ns, stopped once
more in the same way, at ss_cold and 0.25 LSB, 2.6 ns after the clock edge that
starts slot 10 of the first conversion. From a copy of that run folder the run
finished with any one of three changes: reltol=1e-5 (code 512 in 451 s), 1 ns edges
on the d_cosim output bridges (512, 369 s) or 0.2 ns input-bridge delays (512, 362 s).
So no single element causes it. The solver loses the step while many switches,
driver edges and the strobe move within a nanosecond, and any small change moves the
point where that happens. A stop that depends on where the steps happen to fall is
not something to tune away by edge times, so the converter and startup decks now run
at reltol=1e-5, as the comparator bench does for its latch, with the 0.25 ns bound
kept. The slow converter decks keep their 2 ns bound, under which none of the
sixteen slow runs of the two whole runs stopped.
