# Crossing fast-rc-high: pump clamp, bandwidth at N = 13 and the temperature ramp

The crossing is the ff corner (-40 C, 0.735 V) with every ideal resistor and capacitor at +20 % (`--corner ff --at rscale=1.2 --at cscale=1.2`), where the ff corner itself puts them at -20 %. Before the set-voltage deck was changed (crossing-code-input-step.md) the model bench stopped here in its first block run. The vco and ldo benches meet their rows. The records are doc/records/crossings/fast-rc-high-*.txt (runs of 20:56 to 21:14 UTC on 23 December 2026, schematic; the ldo run again at 21:25 UTC on commit 8e5491d).

## 1. pump bench: UP cut at 0.30 V by the clamp

### What failed

The pump bench stopped with "UP pulse delivers no charge", so none of its rows has a figure. The pulse run at code 0 with vctrl held at 0.30 V gives Iup = 0, and code 7 gives none either.

### Cause

The clamp reference is an NMOS diode fed from vdd through Rcf (13 kOhm). With the resistors at +20 % its current falls, its Vgs with it, and vref reads 0.2925 V (operating point of the crossing's p0_v30 deck), so the comparator turns UP off below the top of the pump's 0.20 to 0.30 V window. The same mechanism at fast-hot comes from the temperature (crossing-fast-hot.md), and at slow-rc-low the opposite end puts the clamp at 326 mV (crossing-slow-rc-low.md).

The tap ladder hangs from the same kind of reference and falls with it: the model bench's set-voltage run reads tap 1 at 195.6 mV, below the 200 mV of tap_low, which the pump bench would have reported had it run through.

### Not fixed

The reference spread over the crossings (292.5 to 326.4 mV) is wider than the 20 mV that the clamp rows leave, so it needs a reference current that follows neither vdd nor the resistors. Not done here.

## 2. model bench: bandwidth 16.17 MHz at N = 13

### What failed

bandwidth_high reads 16.17 MHz against at most 16 MHz. The worst N is 13, where the logic kept band 3, pump code 5 and R1 trim 0, and the linear loop gives 16.17 MHz with 1.21 dB of peaking at Kvco 38.1 GHz/V.

### Cause

The gain trim picks one pump code for each tap interval, and the codes step by 1.27 to 1.43 (signoff/pending pump_code_range), so the bandwidth lands anywhere in a span of about a third around its aim. At N = 13 this crossing sits on the boundary between codes 4 and 5. A run of the same bench without the 20 fF on the set-voltage inputs, which moved the taps by 0.04 mV, kept band 4 and code 4 at N = 13 and gave 11.30 MHz there (bench run of 20:20 UTC). R1 C1 also sits at the end of its trim: with C1 at +20 % it needs R1 = 824 Ohm, and trim code 0 gives 839 Ohm.

### Not fixed

The row is decided by which side of a code boundary the count falls, within the bench's own noise. A finer pump code step is the cure (pump_code_range); it was not attempted here.

## 3. model bench: lock lost on the temperature ramp

### What failed

temp_ramp_hold reads 0. The model loses lock at 103.7 C on the ramp from -40 to 125 C (phase error up to 1977 ps, 55 unpaired cycles), while vctrl stays between 223 and 253 mV and never reaches the clamp. The bench run of 20:20 UTC, on a fit that differed only by the 20 fF of section 2, lost lock at 29.9 C.

### Cause

Over the bench's 10 us ramp the fitted ring runs 10.8 % faster at the lock vreg (band 2, vreg 0.478 V, -40 against 125 C tables of the fit), and the loop follows that frequency ramp with a phase error of about (d ln f / dt) / wn^2, which here passes the 35 ps half-width of the lock window. On the crossing's own fit and codes (N = 12: band 2, pump code 5, trim 0) a ramp over 40 us holds lock with a largest phase error of 12.7 ps (vvp run of the model bench's testbench, `+ramp_us=40`).

### Not fixed

The ramp rate belongs to the model bench's case list, which another change owns. The miss is recorded, as at slow-cold (crossing-slow-cold.md).

## 4. Stretch row

relock_fast (stretch, gates nothing) reads 388 ns against 250 ns.
