# Dummy top plates left floating after the Vmim patch was narrowed

The first cut of the capacitor array used the unit generator's full Vmim coverage, so each unit carried a 7.71 um square of TopMetal1. Adjacent columns then faced each other with 2.2 um of TopMetal1 spacing, and extraction gave 11.6 fF on each summing node, 2.5 fF of it to the summing plate of the next column. We set the Vmim coverage to 50 % (ccov 50), which leaves a centred patch 3.86 um wide and brought every summing node down to 7.3 fF.

The first extraction after that change failed LVS with one cap_cmim too many. The TopMetal1 stubs that tie the dummy ring to the TopVia1 contacts on the left still ended where the old patch began (0.8 um into the unit), short of the narrower patch and of the ring strap. The whole ring of dummy top plates floated, and the extractor merged the 20 dummies into one capacitor from that floating net to vss. The stubs now run to the centre of the left dummy column, where they land on the ring strap, and LVS drops the dummies as shorted again.
