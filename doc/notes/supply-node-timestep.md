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
