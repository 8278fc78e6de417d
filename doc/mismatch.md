# Converter under mismatch

The row converter_mismatch runs the whole transistor converter at tt and 1.08 V with
three fixed-seed mismatch samples and three DC inputs, and judges the code of the
second conversion, untrimmed. The specification binds no limit to it, so it is a
stretch row held to 4 LSB, printed and gating nothing. The table gives the code errors
of the CI run named in the README, on the schematic with the OTA, the CMFB and the
capacitor array extracted. wait_difference_mv is the output difference late in the
power-up wait, when set A's Cs close the OTA around a zero input, so it is the OTA's
offset over that loop's feedback factor plus any charge that the d = 0 DAC levels
leave unequal between the sides.

| Sample | -499.75 LSB | 0.25 LSB | 499.25 LSB | wait_difference_mv |
|---|---|---|---|---|
| nominal devices, 1.2 V | +1 | 0 | -1 | -1.15 |
| 1 | +1 | 0 | 0 | -0.48 |
| 2 | +5 | +4 | +3 | +0.98 |
| 3 | 0 | -1 | -2 | -1.69 |

## Offset or gain

The error at mid-scale is the converter's offset, and the difference between the two
ends is its gain error over the full scale. Every sample, and the nominal devices too,
lose 1 to 2 LSB from the bottom of the range to the top. That part is systematic: the
static interstage gain is 1.9993 to 1.9997 over the corners (mdac_settle in the same
run), a radix just below 2, and nine amplify phases of it take 0.7 to 1.7 LSB off each
end of the range before the code is rounded. Mismatch
moves the gain error by no more than 1 LSB. The offset is what mismatch moves: 0, +4
and -1 LSB in the three samples. Sample 2 misses the stretch row at -499.75 LSB only
because its +4 LSB offset adds to the systematic +1 LSB at the bottom of the range.

## Which block

The offsets follow wait_difference_mv. Against the nominal devices it moves by +0.67,
+2.13 and -0.54 mV in samples 1, 2 and 3, and the mid-scale code by 0, +4 and -1 LSB,
about 1.9 LSB per mV where the offset is larger than the code step. The hold adds the
OTA offset once to the held input and every amplify phase adds it twice to the residue,
so it appears at the input as about three times Vos, and at the end of the wait as Vos
over a feedback factor near 0.8. That predicts about 2 LSB per mV of wait difference,
which is what the samples show. So the offset comes from the OTA's input stage (the
pair M1p/M1n and the loads M4p/M4n, drawn in common centroid). The comparators'
thresholds move by tens of mV under mismatch (47 mV at worst in the comparator row),
but the redundancy of plus and minus Vref/4 absorbs that, and a comparator error would
not show in the wait difference. We have not run the converter with mismatch in one
block at a time, so this attribution rests on the figures above, not on such a run.

The figure stays untrimmed and as measured. The plan's cure is an auto-zeroed OTA,
which is later work.
