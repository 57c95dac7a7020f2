# Phase buffer: level restorer stuck at ff with vreg 0.40 V

## 1. What failed

The first phase buffer had level-restorer pull-downs of 6 fins against cross-coupled pull-ups of 2 fins. At ff (vdd 0.735 V, -40 C) with the input at vreg 0.40 V and 5.5 GHz the output only reached 0.37 V, so the buffer did not deliver a vdd-level signal.

## 2. Cause

The pull-downs see only vreg on their gates, which at -40 C is close to threshold, while the pull-ups see the full vdd. The pull-downs could not overpower the latch.

## 3. Fix

The pull-downs were widened to 8 fins and the pull-ups cut to 1 fin. The output then swings rail to rail at ff with vreg 0.40 V (5.5 GHz), at tt with vreg 0.50 V (3 GHz) and at ss with vreg 0.40 V (2 GHz), with 22 to 46 ps of delay, and the mode flop driven by two such buffers captures and clears at all three.
