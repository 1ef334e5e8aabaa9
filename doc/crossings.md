# Crossings

The sign-off corners pair slow transistors with slow passives and the low supply, and fast transistors with fast passives and the high supply. The specification's ranges also allow the crossings below, and each bench runs once at each of them outside CI, without mismatch samples:

```
make crossings
```

The target runs `signoff sim crossings/pcg_crossings.toml` on the tuning, phase, drift, system, gyrator and startup benches at every crossing, on two cores, and prints every figure. The configuration is kept outside signoff/, so CI does not run it.

| crossing | process | VDD | temperature | passives (res, cap) |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot_low | ff | 1.08 V | 125 C | bcs |
| slow_bcs | ss | 1.2 V | 27 C | bcs |
| fast_wcs | ff | 1.2 V | 27 C | wcs |

slow_cold is also a sign-off corner. It is repeated here so that one run covers every crossing.

## Results

The whole set has not been run on the rebuilt core yet. The table is filled from its first whole run, and a bench that stops working or misses a row at a crossing is mended and kept as a row, or listed in signoff/pending.

| bench | slow_cold | fast_hot_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| tuning | | | | |
| phase | | | | |
| drift | | | | |
| system | | | | |
| gyrator | | | | |
| startup | | | | |
