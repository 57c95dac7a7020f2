# Divider cells never toggled

## What failed
In the first transistor run of the divider (tt, 3.0 GHz, N = 8 and 13) fb and
every cell output stayed low after reset was released. The precharged node of
each TSPC flop sat near 0.1 V.

## Cause
The reset device in series with the precharge PMOS was gated by the
complement of rst, so it was off whenever reset was released and the
precharged node could never charge. The flops were held in their reset state
in normal operation.

## Fix
The series PMOS is gated by rst itself. It now opens the precharge path only
during reset, while the NMOS on rst pulls the node low. The reset inverter
that had produced the complement was removed from div23, div4 and the
retiming flop in divider.
