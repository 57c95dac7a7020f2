# Bias: start-up device left on

## What failed
The first bias block delivered 12.7 uA at tt instead of about 10.7 uA, and 23 uA at ff.

## Cause
The start-up sense node was pulled down by a 200 nm NMOS with its gate on en. That device carried as much current as the mirror copy that was meant to pull the node high, so the start-up PMOS stayed partly on and fed extra current into the reference drain.

## Fix
The sense node is now pulled up by a mirror copy of twice the reference current and pulled down by a long NMOS whose gate is the mirror gate. With the loop running that gate is only about 0.4 V, so the pull-down is weak and the start-up PMOS is off. With no current the mirror gate sits at vdd and the pull-down wins, which starts the loop.
