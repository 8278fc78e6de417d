# d_cosim stalls on a wide output vector

With the sequencer behind a 34-bit output vector, ngspice stopped at time zero
and spun at full load. Reduced cases showed that the Icarus bridge (ivlng)
stalls whenever an output vector wider than 32 bits has a 1 in its low word,
and also whenever an output is unknown.

The wrapper now has one 32-bit output vector (the 22 phases and dout) and
converts an unknown output to 0. valid and track stay inside the wrapper, so
the converter deck reads dout at a fixed time after the conversion. The timing
of valid and track is checked in the sequencer testbench in Icarus.
