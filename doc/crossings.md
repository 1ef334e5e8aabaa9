# Crossings

The sign-off corners pair slow transistors with slow passives and the low supply, and fast transistors with fast passives and the high supply. The specification's ranges also allow the crossings below, and each bench runs once at each of them outside CI, without mismatch samples:

```
make crossings
```

The target runs `signoff sim crossings/pcg_crossings.toml` on the tuning, phase, drift, system, gyrator and startup benches at every crossing, then the startup bench with 10 mismatch samples at slow_cold, on JOBS cores (two unless given), and prints every figure. Its runs go to build/crossings/. The configuration is kept outside signoff/, so CI does not run it, and it simulates the same extracted core as signoff/pcg.toml.

| crossing | process | VDD | temperature | passives (res, cap) |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| slow_bcs | ss | 1.2 V | 27 C | bcs |
| fast_wcs | ff | 1.2 V | 27 C | wcs |

slow_cold is also a sign-off corner. It is repeated here so that one run covers every crossing.

## Results

The figures below come from one run of the six benches at the four crossings, with the extracted core (`signoff sim crossings/pcg_crossings.toml tuning phase drift system gyrator startup --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs -j 4`, the first line of `make crossings`), which took 18.6 minutes of wall time and 72 CPU minutes on 8 cores. The tuning bench's records were then 310 ns long. They are 230 ns now, which moved no tuning figure at the sign-off corners by more than 0.4 MHz. The bit-error row comes from a later run of the system bench alone with pcg_bist's routed delay from CLK to DIN, 0.876 ns at every crossing (`signoff sim crossings/pcg_crossings.toml system --corner slow_cold,fast_hot_low,slow_bcs,fast_wcs -j 4`), in which DIN settled 0.98 to 1.06 ns after its launch edge and every bit came through. A limit that a figure misses is marked "miss".

| figure | limit | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| low range, code 0 (MHz) | at most 560 | 499.5 | 563.0 miss | 555.6 | 503.2 |
| high range, code 15 (MHz) | at least 640 | 533.6 miss | 631.8 miss | 603.8 miss | 577.9 miss |
| overlap (MHz) | at least 10 | -29.7 miss | -4.1 miss | -21.2 miss | 7.8 miss |
| swing (%) | at least 70 | 98.4 | 80.7 | 94.8 | 85.5 |
| start-up (ns) | at most 200 | 66 | 22 | 30 | 32 |
| restart (ns) | at most 200 | 32 | 16 | 20 | 20 |
| disabled VDD current (uA) | | 0.13 | 1.72 | 0.07 | 0.16 |
| phase (deg) | 175 to 185 | 180.33 | 180.04 | 179.85 | 179.88 |
| phase settle (ns) | at most 90 | 62 | 58 | 46 | 70 |
| drift over temperature (%) | at most 6 | 1.71 | 1.72 | 1.69 | 1.72 |
| drift over supply (%) | at most 3 | 1.95 | 1.74 | 2.03 | 1.89 |
| drift settle (ns) | at most 90 | 62 | 60 | 52 | 78 |
| bit errors | 0 | 0 | 0 | 0 | 0 |
| frequency at the 600 MHz setting (MHz) | | 532.3 | 631.3 | 603.6 | 575.9 |
| power at the 600 MHz setting (mW) | 5, at tt only | 1.64 | 4.87 | 3.31 | 6.34 |
| system settle (ns) | at most 75 | 62 | 58 | 46 | 74 |
| start-up margin | at least 2 | 3.49 | 2.74 | 3.40 | 3.31 |
| gyrator common-mode conductance (uS) | at least 0 | -818 miss | -3966 miss | -2961 miss | -4865 miss |
| gyrator x agreement (%) | at most 10 | 18.1 miss | 10.1 miss | 24.8 miss | 12.0 miss |

The start-up margin bench with 10 mismatch samples at slow_cold (`signoff sim crossings/pcg_crossings.toml startup --corner slow_cold --samples 10 -j 5`, the second line of `make crossings`, 16 CPU minutes) gave margin_ratio from 2.89 to 4.93 (sigma 0.67) and a DC level of the phases from 0.40 to 0.44 V.

What the crossings show:

- The low range misses its 560 MHz edge at fast_hot_low by 3 MHz, where fast transistors, bcs capacitors and the hot junctions all raise the tank's frequency. The high range misses everywhere, and the overlap with it, for the reason in doc/failures.md, Tuning range. These misses are listed in signoff/pending under crossings, since the cure is the same as for range_high.
- fast_wcs draws 6.34 mW at the 600 MHz setting. The specification states power at tt only, but a user at fast transistors and slow passives should expect more than 5 mW.
- fast_wcs settles last: 74 ns in the system bench, 1 ns under its checker's release, and 78 ns in the drift bench.
- The gyrator's common-mode conductance is negative and its probe disagrees with the tank at every crossing, as at the sign-off corners (signoff/pending).
- Every other figure holds its limit at every crossing.
