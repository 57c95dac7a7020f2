# Crossing fast-hot: band bottoms, pump clamp and two bench stops

The crossing is the ff corner at 125 C and 0.665 V (`--corner ff --at temp=125 --at vdd=0.665`), with the passives at the ff corner's -20 %. All four benches miss a row or stop here. The records are doc/records/crossings/fast-hot-*.txt from the runs of 20:42 to 20:55 UTC on 23 December 2026 (commit 65711a4, schematic) and of the ldo bench at 21:21 UTC (commit 8e5491d).

## 1. vco bench: lowest band above 2.0 GHz

### What failed

range_low_12phase reads 2.004 GHz and range_low_fallback 2.122 GHz, against at most 2.0 GHz. Every other vco row holds (fmax_12_ghz 5.40, overlaps 38.6 and 41.0 %, twelve phases and the word in every band).

### Cause

The bottom of band 0 is set by the ring's starved stages at vreg = 0.40 V, where the devices run near threshold and the ring is faster hot than cold (the temperature inversion of DR-9). The regulator holds vreg whatever vdd is, so the low supply does not slow the ring, and at ff and 125 C the bottom rises to 2.004 GHz at vreg 0.405 V. In fallback ring A alone reads 2.122 GHz at 0.411 V; the regulator sits 11 mV high at that light load, which accounts for about 0.05 GHz of it. This is the corner that sets the bottom end, as DR-9 expected.

### Not fixed

Moving the band bottoms down means more starving or more load in band 0 and a new check of the band overlap and the top end at slow-cold, which is a redesign of the band table, not a mend.

## 2. pump bench: UP cut at 0.30 V by the clamp

### What failed

The pump bench stopped with "UP pulse delivers no charge", so none of its rows has a figure at this crossing.

### Cause

The pulse run at code 0 with vctrl held at 0.30 V gives Iup = 0 (code 7 at 0.30 V gives 23 uA against 51 uA at 0.25 V). The clamp's comparator turns UP off once vctrl passes vref, and vref is an NMOS diode fed from vdd through 13 kOhm and divided by 0.657. At 125 C, ff and 0.665 V the diode's Vgs is lowest and vref reads 0.2967 V (operating point of the crossing's p0_v30 deck), so the clamp sits inside the pump's 0.20 to 0.30 V window. The comparator output (cln) is low at vctrl = 0.30 V.

### Not fixed

The clamp must stay above 0.30 V and below 320 mV (vctrl_clamp) at every corner. Here it falls below 0.30 V, and at slow-rc-low it rises to 326 mV (crossing-slow-rc-low.md), so a divider trim cannot meet both. The reference would need a current that does not follow vdd and the resistors, which is a redesign.

## 3. ldo bench: highest band above 3.0 GHz

### What failed

The ldo bench stopped with "highest band spans 3.26-5.41 GHz, not 3.0 GHz". The accuracy figures had been printed (ldo_error_pct 0.69 %, the same in the rerun on commit 8e5491d), but a bench that exits non-zero gives no figure, so ldo_accuracy fails at this crossing.

### Cause

The bench takes its 3.0 GHz load point from the coupled ring in band 7. At this crossing band 7 runs at 3.26 GHz already at vreg = 0.40 V (the same temperature inversion as in section 1), so 3.0 GHz lies on a lower band and the bench finds no such point on band 7.

### Not fixed

The bench's 3 GHz point assumes band 7 covers 3.0 GHz. Taking it from another band changes the load behind every later figure of the bench, which was not done here.

## 4. model bench: cold table run stops on a chirp

### What failed

The model bench stopped with "ring at 4.65-5.00 ns: edge spacing is too uneven for one mode" after the fit and the cold lock, so no model row has a figure.

### Cause

The failing run is the ring run at -40 C for the cold tables (model_ring12_t-40, ff models, 0.665 V). It walks the taps two at a time (taps 1, 3 and 5), and at 4.5 ns vin steps from 0.197 to 0.243 V. The regulator at -40 C and 0.665 V slews slowly, and vreg is still rising from 0.42 to 0.49 V in the window from 4.65 to 5.00 ns, which the bench opens 0.15 ns after the step. The ring's edge spacing shrinks from 44 to 26 ps across the window, which the edge-train fit refuses as another mode. The ring itself keeps the wanted mode: the same run gives evenly spaced edges at 3.17 GHz in the next window.

### Not fixed

A longer settling time after each tap step changes the tables at tt, ss and ff. The miss is recorded.
