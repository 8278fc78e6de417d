# Converter stops: the co-simulated sequencer could not take back a step

The converter decks stopped now and then with "timestep too small ... cause
unrecorded", always a few ns after a clock edge at the start of a slot (2.6 ns
after the edge that starts slot 4 of the eleventh conversion of a continuous
sine at tt, at reltol=1e-5 with a 0.25 ns bound; earlier at half-clock 1 of a
slot at ff_hot, tt and ss_cold). Tightening the solver, changing bridge delays or
edge times each moved or removed one stop, and none cured them.

## Cause

"Cause unrecorded" means that no node failed to converge. The step shrank below
the minimum for another reason. The sequencer ran in Icarus behind ngspice's
d_cosim, which cannot take back a step: its source says so, and it has no state
to restore. ngspice processes the events of a step before it solves the analog
circuit at the end of that step. When the analog solution is then rejected
(truncation error, or no convergence at that step size), ngspice backs up and
retries with a shorter step, and every XSPICE model is restored to the earlier
time, except the co-simulator, which has already run to the event time. d_cosim
then has output that lies in ngspice's past, and to recover it places a
temporary breakpoint a thousandth of the remaining interval after the last
accepted point. When that interval is already small, the next step is below
ngspice's minimum and the run stops. A slot start is where it happens because
the clock event reaches the sequencer about 1.5 ns after the edge, the phases
leave it 1 ns later, and the step that carries those events is the one where a
dozen switches and the strobe move at once and the truncation error most often
rejects a step.

The run that showed the mechanism directly is a copy of the tt converter run
(inputs = 4, reltol=1e-4, trtol 7, 2 ns bound) with a sine in place of the pulse
clock. The sine sets no breakpoints, so the clock's threshold crossings fall
inside ordinary steps, some of which were rejected. Icarus reported "time
reversal in Icarus Shim VPI" three times in 3.5 conversions, and two of the three
codes were never given out: the sequencer's state no longer matched the core's.
With the pulse clock the crossings sit on its breakpoints, so the same race is
rare, but it is still there for every event that reaches the sequencer inside a
step, which is why the stops looked random.

## Fix

The converter benches no longer co-simulate the sequencer. `make rtl` synthesises
rtl/sequencer.sv with Yosys into generic gates and flip-flops with asynchronous
reset (rtl/sequencer_xspice.ys) and rtl/xspice_netlist.py writes them as XSPICE
digital models (build/rtl/sequencer_gates.sp, 1103 gates and 83 flip-flops).
XSPICE's own digital models keep their state for every event time and are
restored when ngspice backs up, so a rejected step is taken back on both sides.
The flip-flops carry the 1 ns output delay that d_cosim had, and the gates 1 ps
each, so the phases leave at the same time as before.

The gate-level sequencer gave the same codes as the co-simulated one on the tt
run above with the pulse clock (13 and 1010 at -499.75 and 499.25 LSB, wait
difference -1.152 mV in both, output common mode 2.801 against 2.789 mV, 20 324
against 20 327 time points). The rows that show no run stops since are in the
converter's solver settings note. The Icarus testbenches of the RTL are unchanged.
