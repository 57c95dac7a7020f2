# PFD reset pulse outside 40 to 60 ps at the corners

## What failed
The first PFD delayed its reset through two inverters, each loaded by an NMOS
gate capacitor, with two plain inverters between them. The up and dn overlap
with aligned inputs was 54.1 ps at tt, 70.9 ps at ss and 43.6 ps at ff
(transistor transient, PFD bench at 1 GHz), so ss failed the 60 ps limit.

## Cause
Plain inverter delay changes by a factor of about 1.6 from ff to ss, and the
capacitor-loaded stages saw rising edges, whose delay moves as much. An NMOS
gate capacitor slows a falling edge by nearly the same amount at every
corner, because at the fast corner its lower threshold keeps it in inversion
for longer.

## Fix
The reset gate now discharges the gate capacitor directly (nfin=9, l=200n on
the reset node) and a high-skewed inverter picks up the slow falling edge.
Only the falling edge is loaded and only two gate delays remain in the loop.
The overlap is now 49.3 ps at tt, 54.2 ps at ss and 47.8 ps at ff from the
same bench.
