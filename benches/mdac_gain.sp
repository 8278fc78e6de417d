mdac_gain: interstage gain of both capacitor sets and sides, from the capacitor array
* The array alone, with each plate net on its own 0 V source, as the model bench reads it:
* benches/model/caps.sp writes Cs and Cf of each set and side to caps.txt, and the post
* step prints the gain error (Cs + Cf)/Cf against 2 of each. A small AC analysis, so the
* faults that change a capacitor aim here rather than at the converter or the model.
.include benches/model/caps.sp
.end
