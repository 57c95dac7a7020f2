# Crossing slow-cold: regulator bench stops, lock lost on the temperature ramp

The crossing is the ss corner at -40 C and 0.665 V (`--corner ss --at temp=-40 --at vdd=0.665`), with the passives at the ss corner's +20 %. The vco, pump and ldo benches meet every row there. The records are doc/records/crossings/slow-cold-*.txt from the runs of 20:42 to 20:55 UTC on 23 December 2026 (commit 65711a4, schematic) and of the ldo bench at 21:20 UTC (commit 8e5491d).

## 1. ldo bench: fewer than two ring edges

### What failed

The first ldo run (20:49 UTC) stopped in its load run with "fewer than two ring edges in 1.00-2.50 ns", which left the ldo_accuracy row with no figure.

### Cause

The load run holds the ring at vreg = 0.40 V from a stiff source and takes whole ph00 periods from 1.0 to 2.5 ns. Ring A alone in band 0 (the light load, fallback) is at its slowest here: its first rising edges after the preset release fall at 1.75, 2.66 and 3.32 ns, about 0.9 ns apart, so the window holds one edge. The VCO bench gives the same ring 1.19 GHz at 0.41 V (f3_ghz_code0_v40). The ring is not at fault; the bench's levels were sized for 1.5 GHz and above.

### Fix

A load or regulated run whose level holds fewer than two periods now runs again with every level twice as long (ldo bench, STRETCH). The corners keep their own timing, since the first run passes there. At this crossing the light load run ran again, and ldo_accuracy reads 0.196 % (run of 21:20 UTC on commit 8e5491d). The bench at tt before and after the change is compared in crossing-code-input-step.md.

## 2. model bench: lock lost on the temperature ramp

### What failed

temp_ramp_hold reads 0: the model loses lock at 112.5 C on the ramp from -40 to 125 C and slips cycles (phase error up to 1821 ps, 27 unpaired cycles). vctrl stays between 232 and 264 mV, well below the 0.30 V clamp (temp_ramp_clamped = 0), so the kept band (5) has room.

### Cause

The ramp of the bench takes 10 us for 165 C. Over it the fitted ring runs 8.1 % faster at the lock vreg (band 5, vreg 0.487 V, -40 against 125 C tables of the fit), and a type-2 loop follows such a frequency ramp with a phase error of about (d ln f / dt) / wn^2. With the codes that the logic chose at this crossing (pump code 4, R1 trim 0) that error passes the 35 ps half-width of the lock window. The same fit and codes with the ramp taken over 40 us hold lock, with a largest phase error of 11.4 ps (vvp run of the model bench's testbench on the crossing's fit, `+ramp_us=40`), which is the tracking error scaled by four.

### Not fixed

The ramp rate belongs to the model bench's case list, and the lock window and the loop gain are fixed by other rows. The miss is recorded. A real die warms far more slowly than 16.5 C per microsecond.

## 3. Stretch row

relock_fast (stretch, gates nothing) reads 408 ns against 250 ns, as it misses at every corner.
