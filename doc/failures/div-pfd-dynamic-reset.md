# Dynamic PFD reset overlap too long at the slow corner

## What failed
The first build of the dynamic PFD loaded its reset NAND output with the same
gate capacitor as the static detector before it (nfin=9, l=200n). The up and
dn overlap with aligned inputs was 55.7 ps at tt, 64.3 ps at ss and 50.4 ps
at ff (transistor transient, PFD part of the divider bench at 1 GHz), so ss
failed the 60 ps limit.

## Cause
The loop from an input edge back to the end of the pulse now holds five plain
gates besides the loaded node, and their delay grows by about 30 % at ss.
The capacitor only shifts every corner by the same amount.

## Fix
The capacitor was cut to nfin=7, which brings the ss overlap under the limit
while ff stays above 40 ps. The figures after the fix are in the divider
bench output.
