# Crossing slow-cold: regulator bench stops, lock lost on the temperature ramp

The crossing is the ss corner at -40 C and 0.665 V (`--corner ss --at temp=-40 --at vdd=0.665`), with the passives at the ss corner's +20 %. The vco and pump benches meet every row there. The records are doc/records/crossings/slow-cold-*.txt from the runs of 20:42 to 20:55 UTC on 23 December 2026 (commit 65711a4 and the set-voltage deck change, schematic).

## 1. ldo bench: fewer than two ring edges

### What failed

The ldo bench stopped in its first ring run with "fewer than two ring edges in 1.00-2.50 ns", so the ldo_accuracy row has no figure at this crossing.

### Cause

The bench's load run holds the ring at vreg = 0.40 V from a stiff source and counts ph00 edges from 1.0 to 2.5 ns. Ring A alone in band 0 (the light load, fallback) is at its slowest here: its first rising edges after the preset release fall at 1.75, 2.66 and 3.32 ns (ring_light run of the record), about 0.9 ns apart, so the window holds one edge. The VCO bench gives the same ring 1.19 GHz at 0.41 V (f3_ghz_code0_v40) at this crossing. The ring is not at fault; the window of the bench's first level is sized for 1.5 GHz and above.

### Not fixed

A longer first level moves every later level of the run, and with it the ldo figures at tt, ss and ff. The window was left as it is and the miss recorded.

## 2. model bench: lock lost on the temperature ramp

### What failed

temp_ramp_hold reads 0: the model loses lock at 112.5 C on the ramp from -40 to 125 C and slips cycles (phase error up to 1821 ps, 27 unpaired cycles). vctrl stays between 232 and 264 mV, well below the 0.30 V clamp (temp_ramp_clamped = 0), so the kept band (5) has room.

### Cause

The ramp of the bench takes 10 us for 165 C. Over it the fitted ring runs 14.6 % faster at the lock vreg (band 5, vreg 0.464 V, -40 against 125 C tables of the fit), and a type-2 loop follows such a frequency ramp with a phase error of about (d ln f / dt) / wn^2. With the codes that the logic chose at this crossing (pump code 4, R1 trim 0) that error passes the 35 ps half-width of the lock window. The same fit and codes with the ramp taken over 40 us hold lock, with a largest phase error of 11.4 ps (vvp run of the model bench's testbench on the crossing's fit, `+ramp_us=40`), which is the tracking error scaled by four.

### Not fixed

The ramp rate belongs to the model bench's case list, and the lock window and the loop gain are fixed by other rows. The miss is recorded. A real die warms far more slowly than 16.5 C per microsecond.

## 3. Stretch row

relock_fast (stretch, gates nothing) reads 408 ns against 250 ns, as it misses at every corner.
