# Divider miscounted its first cycle after reset

## What failed
The first two-flop build of div23 reset only the flop that drives fo. At ff
the divider bench found no exact divide ratio at N = 8 anywhere from 6.0 GHz
down to 3.25 GHz, while the 3.0 GHz ratio runs passed. In the 4.5 GHz run
the first two fb periods after reset were 4 and 8 input cycles.

## Cause
rst holds fo of the first cell low, so the second and third cells get no
clock edge while reset is asserted. Their swallow flops kept the state they
powered up in, and a cell that started with q2 high held fo low for one
extra cycle of its own clock. The length of the first fb period then
depended on power-up state, which the longer runs caught.

## Fix
The swallow flop got the same reset as the other one, a series PMOS on rst
in its precharge path and an NMOS on rst that pulls the precharged node low,
which forces qb2 high. N = 8 and 13 at 4.5 and 6.0 GHz then divided exactly
at ff.
