# Control logic: band step after a change of N left too little room

## 1. What failed

In the first build a change of N whose target left the kept band's span stepped the band by one code without a span check. In the logic bench case that steps N from 12 down to 8 and up to 13, the new band had 5.4 % (hand-made ss fit) and 7.8 % (ff fit) of room, under the 8 % drift margin, and at ss the loop closed with vctrl at 0.198 V, below the pump's window.

## 2. Cause

A band step of one code does not bring a target near a band end into the middle of the next band, because adjacent bands overlap by far more than one tap interval.

## 3. Fix

A new N whose target lies outside the stored span, or inside it but within the drift margin of an end, runs the band search and gain trim again. Those relocks take 1018 to 1158 ns in the logic bench; a one-step change that stays inside the band with its margin relocks in 126 to 470 ns with the stored pump code of its interval.
