# Common mode under mismatch: another draw misses the row

The project row on the output common mode at the end of the first conversion under
mismatch (1.08 V, tt, three fixed-seed samples, at most 20 mV) was met with 11.8 mV at
worst. We tried a netlist of the extracted OTA and CMFB with each set of parallel fingers
written as one device with m, to cut the converter decks' time. Its nominal figures are
the same as the per-finger netlist's (ota_ac at tt to the last printed digit, and the
converter at tt with inputs = 2 gave the same codes and power). Its mismatch samples are
new draws, because a merged device draws once where its fingers drew one each, and every
device after it in the netlist draws a different number.

One `signoff sim` run of the converter at tt, 1.08 V, inputs = 3, three samples:

| Sample | Output difference in the wait | Code errors | Common mode at the end of the first conversion |
|---|---|---|---|
| 1 | -3.14 mV | -4, -5, -6 LSB | 6.76 mV |
| 2 | 6.10 mV | 11, 11, 10 LSB | 20.97 mV |
| 3 | -1.47 mV | 1, 0, -1 LSB | 11.41 mV |

Sample 2 misses the row by 1 mV, and the stretch row on the mismatch code error reads
+11 LSB against +5 with the per-finger draws. The three draws put the common mode
between 6.8 mV below and 21 mV above vcm, where the nominal devices give 3.5 mV below,
so the row holds with little margin. The
models configuration keeps the per-finger netlist, on which the row is met.

## Cause

Not run yet. The refresh holds the common mode through a loop whose low-frequency gain
is only about 3 (10.9 dB in cmfb_ac at tt, hold refresh), so a shift of the second
stage's currents under mismatch is divided by about 4 at the output. We expect that
loop gain, not the sense capacitors, to set the spread.

## Fix

Open. A larger common-mode loop gain would give the row margin and let the converter
decks use the merged netlist, which saves about 15 % of their time.
