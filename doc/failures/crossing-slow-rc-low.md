# Crossing slow-rc-low: highest tap and vctrl clamp too high

The crossing is the ss corner (125 C, 0.665 V) with every ideal resistor and capacitor at -20 % (`--corner ss --at rscale=0.8 --at cscale=0.8`), where the ss corner itself puts them at +20 %. The vco, ldo and model benches meet every row that gates. The records are doc/records/crossings/slow-rc-low-*.txt (runs of 20:42 to 21:05 UTC on 23 December 2026, schematic; the ldo run again at 21:23 UTC on commit 8e5491d).

## 1. pump bench: tap 5 at 306.7 mV and the clamp at 326.4 mV

### What failed

tap_high reads 306.7 mV against at most 300 mV, and vctrl_clamp 326.4 mV against at most 320 mV. At the ss corner the same figures are 289.4 and 309 mV. tap_low holds at 213.1 mV.

### Cause

Both references are an NMOS diode fed from vdd through a resistor: the tap ladder hangs from Nmhd through Rhf (14.6 kOhm) in the set-voltage ladder, and the clamp reference from Ncr through Rcf (13 kOhm) in the pump. The ladder and divider ratios do not move with rscale, but the diode current does, as 1/R. From +20 % to -20 % it rises by half, the diode's Vgs rises with it, and every tap and vref rise by about 6 %. The taps read 213.1 to 306.7 mV here against 201.1 to 289.4 mV at ss, and the pump's clamp follows vref to 326.4 mV. The precharge taps follow the same way (pretap5 302.8 mV).

### Not fixed

The clamp reference spreads from 292.5 mV (fast-rc-high) and 296.7 mV (fast-hot) to 326.4 mV here, wider than the 300 to 320 mV that the rows leave it, and the taps spread from 195.6 mV (tap 1 at fast-rc-high, read by the model bench's set-voltage run, since the pump bench stops there) to 306.7 mV (tap 5) against the 200 to 300 mV window. No trim of a ratio meets both ends. The references need a current that follows neither vdd nor the resistor spread, which is a redesign of both ladders and was not done here.

## 2. ldo bench: fewer than two ring edges

The first ldo run (21:05 UTC) stopped with "fewer than two ring edges in 2.80-3.90 ns". Ring A alone in band 0 runs at 1.73 GHz at vreg 0.45 V here, and the 1.1 ns window of the second level fell between edges at 2.79, 3.37 and 3.95 ns. The stretched rerun of crossing-slow-cold.md section 1 mends it: at 21:23 UTC the light load run ran again with levels twice as long and ldo_accuracy reads 0.709 %.

## 3. Stretch row

relock_fast (stretch, gates nothing) reads 276 ns against 250 ns.
