# MDAC run points that railed set A

When set A's static gain was added to the model's MDAC run (slot 3, after set B's
amplify in slot 2), the held inputs of 0.16 V and 0.30 V gave set A residues V1 of
-0.28 V and 0 V. No single DAC level keeps V2 of both inside the output swing, and
in the first run V2 railed at -1.16 V and spoiled the hold of the next point.

The points moved to 0.23 V and 0.37 V (and -0.23 V for the reference step), which
give V1 of -0.14 V and +0.14 V and, with d = 0 in slot 3, V2 of -0.28 V and +0.28 V.
Set B's gain is still taken between the same two points, so the settling step at
point a is now -0.37 V instead of -0.44 V.
