# PFD reset pulse past 60 ps with doubled wire loads

## What failed
The first run of `make margins` on the divider bench (15:29, commit b413326)
gave an up and dn overlap of 68.3 ps at ss with cwire at 0.3 fF, against the
60 ps limit, and 58.1 ps at the corner's own 0.15 fF. At tt it moved from
49.1 to 56.2 ps and at ff from 44.2 to 49.2 ps (PFD transient on the
schematic, 1 GHz, aligned inputs, zero sigma).

## Cause
The overlap is the delay around the reset loop: the later flop output, the
reset gate, the high-skewed reset inverter, the flop's x node, its y node and
the output inverter. Most of those nodes were driven by one- or two-fin
devices, so 0.15 fF of wire was a large share of each load. Doubling the wire
on one group of PFD nodes at a time at ss (scratch runs of the divider
bench's PFD deck) added 2.9 ps on the two x nodes, 1.8 ps on the y nodes,
1.9 ps on rst, 1.6 ps on rsb and 1.0 ps on the outputs; on every PFD node at
once it added 10.2 ps, and the bench's own nets added nothing. Widening only
the x-node devices to two fins changed the doubled-load figure by 1.2 ps.

## Fix
Every device of the PFD now has three times its fins, and the long-channel
load capacitor on the reset gate grew from 7 to 25 fins so that the overlap
is again set mostly by device capacitance. The divider bench (15:36 to 15:42 runs,
`signoff sim signoff/guilloche.toml divider --corner C`) now gives 46.7 ps
at tt, 53.1 ps at ss and 43.8 ps at ff; with 23 fins on the capacitor the
scratch runs gave 54.7 ps at ss with doubled wire against 51.2 ps with single
wire. doc/margins.md holds the doubled-load figures of record.
