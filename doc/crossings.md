# Crossings of the ranges

The signed-off corners pair slow transistors with high passives and low supply, and fast
transistors with low passives and high supply. The specification's ranges allow every other
pairing too, so before the corners count as closed we run each block's shortest bench once at
the crossings, outside CI. `make crossings` does it with its own configuration,
crossings/crossings.toml, which reuses the channel's decks and the trim command but not the
locked limits (their corners would add up). Its rows copy the limits of the specification and
of our own rows. The figures and logs land in build/crossings.log and build/crossings/.

## Crossings

| Crossing | Process | VDD (V) | Temp (C) | Res and cap | Why |
|---|---|---|---|---|---|
| ss_cold_fast_rc | ss | 1.7 | -20 | low | ss_cold has high passives, so we take the other pairing. Fastest RC with slow transistors, the long end of the trim |
| ff_hot_low_supply | ff | 1.7 | 85 | low | ff_hot at 1.9 V with the supply alone moved, for the CSA's headroom |
| ss_hot_fast_rc | ss | 1.9 | 85 | low | passives against transistors, hot |
| ss_hot_fast_rc_low_supply | ss | 1.7 | 85 | low | the same at low supply |
| ff_hot_slow_rc | ff | 1.9 | 85 | high | passives against transistors, hot. Slowest RC with fast transistors, the short end of the trim |
| ff_hot_slow_rc_low_supply | ff | 1.7 | 85 | high | the same at low supply |

Note that fast transistors lengthen the channel's peaking time. At the same passives and
temperature the untrimmed peaking time is about 6% longer at ff than at ss (1.32 us at
ff_hot_slow_rc against 1.25 us at ss_hot), so the slowest channel is fast transistors with high
passives, and the fastest is slow transistors with low passives and cold. Neither is a
signed-off corner.

## Benches

| Block | Bench | Figures |
|---|---|---|
| shaper | shaper_loop, at codes 0 and 15 | phase margin |
| csa | csa_loop, Cd of 0.5, 2, 4 and 20 pF at both gains | phase margin |
| csa | pulse | CSA output level before the pulse, and the supply less that level |
| bias | power, and the pulse baseline (vref) | idle supply power, output baseline |
| inject | pulse, full scale at the default code | peak above baseline |
| whole channel | trim, at 4 pF and 20 pF, mismatch (10 samples) at both ends of the trim range | picked codes, trimmed peaking time, ENC |

The trim bench runs at every crossing, although on the extracted core it costs about a minute of CPU time a corner and sample.

## Results

From `make crossings CROSSING_JOBS=4` at commit 98714f0 on 2026-12-24, on the extracted CSA
core with the other blocks as schematics. The whole run took 17 minutes on four cores.

| Crossing | Shaper PM (deg) | CSA PM (deg) | Power (uW) | Baseline (V) | Peak hg, lg (V) | CSA level hg, lg (V) | CSA headroom (V) |
|---|---|---|---|---|---|---|---|
| Limit | at least 60 | at least 55 | 500 at tt only | no row | 0.68 to 0.92 | 0.85 to 1.55 | at least 0.35 |
| ss_cold_fast_rc | 88.0 | 75.1 | 329.2 | 0.397 | 0.738, 0.810 | 1.037, 1.037 | 0.663 |
| ff_hot_low_supply | 88.6 | 85.0 | 332.6 | 0.397 | 0.725, 0.801 | 1.313, 1.316 | 0.384 |
| ss_hot_fast_rc | 89.7 | 84.3 | 371.0 | 0.444 | 0.728, 0.804 | 1.413, 1.414 | 0.486 |
| ss_hot_fast_rc_low_supply | 90.1 | 84.0 | 330.3 | 0.397 | 0.724, 0.803 | 1.214, 1.216 | 0.484 |
| ff_hot_slow_rc | 84.5 | 85.4 | 377.3 | 0.444 | 0.794, 0.824 | 1.364, 1.368 | 0.532 |
| ff_hot_slow_rc_low_supply | 84.7 | 85.1 | 335.8 | 0.397 | 0.782, 0.819 | 1.181, 1.185 | 0.515 |

The phase margins are the least over the sweep. The shaper's is at code 15 everywhere, and
the CSA's at 0.5 pF and low gain. The baseline follows vref, 7/30 of the supply.

| Crossing | Code hg, lg | tp hg (us) | tp lg (us) | tp at code 6 (us) | ENC 4 pF (e) | ENC 20 pF (e) | tp hg, lg at 20 pF (us) |
|---|---|---|---|---|---|---|---|
| Limit | | 0.95 to 1.05 | 0.95 to 1.05 | 0.9 to 1.1, stretch | at most 300 | at most 600, stretch | no row |
| ss_cold_fast_rc | 13, 15 | 0.989 | 1.000 | 0.764 | 204 | 622 | 0.989, 0.981 |
| ff_hot_low_supply | 9, 10 | 0.996 | 0.990 | 0.885 | 268 | 808 | 1.018, 0.993 |
| ss_hot_fast_rc | 10, 12 | 0.975 | 0.999 | 0.838 | 265 | 802 | 1.005, 1.009 |
| ss_hot_fast_rc_low_supply | 10, 12 | 0.976 | 1.000 | 0.839 | 263 | 795 | 1.004, 1.010 |
| ff_hot_slow_rc | 0, 1 | 0.991 | 1.011 | 1.345 | 252 | 680 | 1.207, 1.120 |
| ff_hot_slow_rc_low_supply | 0, 1 | 0.992 | 1.012 | 1.346 | 251 | 676 | 1.207, 1.121 |

With mismatch (10 samples), the trimmed peaking time stays between 0.977 and 1.004 us at
ss_cold_fast_rc and between 0.988 and 1.015 us at ff_hot_slow_rc, at both gains.

## Misses

These rows are missed at the crossings:

- ENC at 20 pF (stretch), 622 to 808 e against 600 e at every crossing. It is missed at the
  signed-off corners too.
- Untrimmed peaking time (stretch), 0.764 to 1.346 us against 0.9 to 1.1 us at every crossing.
  The trim removes it.

At 20 pF and the slow-RC crossings the trim runs out of range. Code 0 leaves 1.207 us at high
gain and 1.121 us at low gain. No row asks for the peaking time at 20 pF.

Before the shaper's trim range was widened, the same configuration at commit 74c8d1e
(`taskset -c 4-5 signoff sim -j 2 crossings/crossings.toml shaper_loop csa_loop power pulse trim`,
2026-12-23, without the mismatch rows) missed the low-gain peaking time at
ss_cold_fast_rc (0.948 us at code 15, the end of the range), and met the high-gain one at
ff_hot_slow_rc_low_supply by 0.15% (1.0485 us at code 0). doc/failures.md has the fix.
