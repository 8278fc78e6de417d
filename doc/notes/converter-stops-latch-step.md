# Converter stops: a comparator latch flipped inside one time step

After the sequencer became XSPICE gates, the converter decks still stopped now and then
with "timestep too small ... cause unrecorded", a few ns after a strobe edge. The 2-core CI
run of 6b0cba2 stopped converter_sequence at tt (28.8442 us) and converter_sine at tt
(41.3441 us), both at reltol=5e-5, trtol 7.

## What the runs showed

Both stops were reproduced from copies of their CI run folders: the same time and the same
number of points, so a stop is deterministic for a given deck. With `.save all` from just
before the stop, both end at the same circuit event. comp_hi is flipping its hold latch from
a 1 to a 0 decision, 3 to 4 ns after the strobe rises: decide_n rises through 0.49 to
0.50 V at 3.6 to 4.0 V/ns, latch_n is at 0.48 V, and reset_b has been kicked 7 mV above
VDD. The last accepted steps were 66 to 155 ps. The step then fell to 5e-21 s, which is the
minimum step (4e-20 s) divided by 8, so the last attempt failed Newton's iteration rather
than the truncation test.

`set ngdebug` printed "non-convergence, node vinp is nan" for every attempt: the whole
solution was NaN. ngspice's convergence test rejects a NaN without naming a node, hence
"cause unrecorded". Three runs that each changed one thing stopped at exactly the same
point: the comparators' bridge to the sequencer at 0.3 V instead of VDD/2, the same bridge
with a 0.2 ns delay instead of 1 ns, and itl4=100 instead of 10. So neither the event side
nor the iteration count is involved.

## Cause

The truncation test that picks the step weighs each charge against
trtol * (reltol * |q| + chgtol), with chgtol 10 fC by default. The comparators' output
inverters and NAND hold latch carry 1 to 3 fF each, so their whole swing is 1 to 4 fC and
the test never limits the step while they switch. In the stopped run the steps while a
latch node slewed faster than 2 V/ns went up to 127 ps, while those nodes switch in 40 to
70 ps (10 to 90 %), and a latch node moved by up to 0.69 V in one step, in 301 steps by more
than 0.3 V. A regenerative latch that flips inside one step puts Newton's iteration through
its metastable point, where the Jacobian is singular, and an iterate leaves the physical
range. PSP 103 as loaded through OSDI has no voltage limiting (psp103.va holds no $limit),
and ngspice evaluates OSDI devices at the last iterate when it retries a step, so the NaN of
the failed attempt is the start of every retry at every shorter step, down to the minimum.
That is why the stops come at decisions, a few ns after a strobe, and why changes of reltol
or trtol only moved them.

## Fix

The converter decks (benches/include/converter_run.sp, shared by converter,
converter_mux, converter_sequence, converter_sine and startup) set chgtol=3e-16, so the
truncation test follows the latch nodes, and reltol=2e-4, which pays for part of the extra
points. Runs of the converter_sequence deck at tt, each saving the comparators' decide,
set_b and reset_b nodes:

| Setting | Points | Largest step while a latch node slews | Largest change of a latch node in one step | Steps over 0.3 V | Codes |
|---|---|---|---|---|---|
| reltol 5e-5, trtol 7 (before) | stopped at 28.844 us | 127 ps | 0.686 V | 301 | |
| reltol 1e-4, trtol 3 | 47 778 | 114 ps | 0.544 V | 264 | 1023 512 0 512 812 812 |
| reltol 2e-4, trtol 1 | 51 793 | 98 ps | 0.458 V | 125 | the same |
| reltol 1e-4, trtol 1 | 59 989 | 64 ps | 0.354 V | 42 | the same |
| reltol 5e-4, chgtol 2e-16 | 51 375 | 65 ps | 0.370 V | 52 | the same |
| reltol 2e-4, chgtol 3e-16 (now) | 59 203 | 50 ps | 0.271 V | 0 | the same |
| reltol 1e-4, chgtol 3e-16 | 69 678 | 37 ps | 0.199 V | 0 | the same |
| reltol 2e-4, chgtol 1e-16 | 69 339 | 38 ps | 0.211 V | 0 | the same |
| reltol 1e-4, chgtol 1e-16 | 82 607 | 30 ps | 0.171 V | 0 | the same |

trtol and reltol alone shrink every step a little and leave the latch flipping in a few
steps, which is why they only moved the stops. The chgtol settings remove every large latch
step. The new setting takes about 25 % more points than the old one, and it is the cheapest
one without a large latch step. Every setting gave the same codes.

The decks that stopped before were run again at the new setting from copies of their run
folders, outside CI: the results are in the converter's solver settings note. The sine at tt
gave the same twelve judged codes (919 to 787, worst 1.14 LSB) as runs at trtol 1 and at
chgtol 1e-16.
