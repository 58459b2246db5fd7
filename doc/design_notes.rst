Design notes
============

These notes keep each design failure met while building Gumtik, with its cause and fix,
and each attempt at a limit that is not met yet. Every figure names the run that made it
and whether it comes from the schematic, the model or an extracted layout.

Reference ladder
----------------

The first ladder segment was drawn at 10 um by 1.8 um of rppd, taken from the sheet
resistance alone (260 ohm/sq). A single-resistor operating point at res_typ gave 53.8 ohm,
because the contact heads add about 4 ohm at that width. The segment was widened to 20 um
and its length set to 3.55 um, which gives 50 ohm within 1% at res_typ.
