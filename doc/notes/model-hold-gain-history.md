# Model hold gain taken across different histories

The model's hold gain was the slope of the held V0 between MDAC points a (0.23 V) and b
(0.37 V). Point a follows the power-up wait and the long first track, and point b
follows set A's amplify of point a. The slope read 1.0018 at tt and the fast speed (model
bench, extracted core), more than a flip-around with a finite-gain OTA can give, and the
model widened the converter's range by that much (doc/model.md, against the transistor
converter).

The MDAC runs now add points high (+0.55 V), low (-0.55 V) and zero (0 V), each after a
copy of point c (-0.23 V, d = -1), so every held V0 of the fit follows the same input,
decision and residue in the slot before. The hold gain is their least-squares slope with
the OTA's large-signal error added back. At tt it is 0.99962 (fast) and 0.99954 (slow)
(`signoff sim signoff/sensorcyclicadc.toml model --corner tt`, extracted core).

The same runs show why the history matters. The copies of point c after high and after
low hold V0 values 0.20 mV apart at the fast speed and 0.35 mV apart at the slow speed,
for preceding residues of +0.5 V and -0.5 V. The held input thus carries about 2e-4
(fast) and 3.5e-4 (slow) of the residue that was on the output before the track. The
model does not hold this memory term.

At ff_hot and the slow speed the effect is twenty times larger. The +0.55 V input is held
4.2 mV low, the -0.55 V input 0.3 mV high and 0 V 0.03 mV low, so the fitted linear hold
gain is 0.99588 and the loss falls mostly on positive inputs. The copies of point c after
high and after low differ by 4.3 mV. The model takes the linear gain only, so at that
corner it puts about half of the top-of-range loss on the bottom of the range.

The MDAC runs now begin every track with the sequencer's reset of both sets, and the copies
of point c after high and after low hold V0 within 3.2 uV of each other at tt and ff_hot, so
the copies were dropped (doc/notes/model-phases-follow-sequencer.md). The 4.3 mV above came
from the older track, which left the last residue on the output until the hold.
