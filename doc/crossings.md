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

The trim bench runs at every crossing, because it costs only about 12 s of CPU time a corner.

## Results

From `taskset -c 4-5 make crossings` at commit e72b6db on 2026-12-23, on the schematic
(the CSA as of commit f7b91d1). The whole run took 4 min 24 s on two cores, 8 min 15 s of
CPU time.

| Crossing | Shaper PM (deg) | CSA PM (deg) | Power (uW) | Baseline (V) | Peak hg, lg (V) | CSA level hg, lg (V) | CSA headroom (V) |
|---|---|---|---|---|---|---|---|
| Limit | at least 60 | at least 55 | 500 at tt only | no row | 0.68 to 0.92 | 0.85 to 1.55 | at least 0.35 |
| ss_cold_fast_rc | 88.1 | 70.6 | 329.5 | 0.396 | 0.726, 0.829 | 1.031, 1.032 | 0.668 |
| ff_hot_low_supply | 88.7 | 82.1 | 331.7 | 0.393 | 0.720, 0.822 | 1.303, 1.305 | 0.395 |
| ss_hot_fast_rc | 89.8 | 81.3 | 371.3 | 0.440 | 0.718, 0.823 | 1.406, 1.408 | 0.493 |
| ss_hot_fast_rc_low_supply | 90.2 | 81.0 | 330.6 | 0.393 | 0.715, 0.822 | 1.207, 1.209 | 0.491 |
| ff_hot_slow_rc | 84.6 | 83.6 | 376.0 | 0.440 | 0.776, 0.839 | 1.360, 1.361 | 0.539 |
| ff_hot_slow_rc_low_supply | 84.8 | 83.3 | 334.7 | 0.393 | 0.771, 0.836 | 1.176, 1.178 | 0.523 |

The phase margins are the least over the sweep. The shaper's is at code 15 everywhere, and
the CSA's at 0.5 pF and low gain. The baseline follows vref, 7/30 of the supply.

| Crossing | Code hg, lg | tp hg (us) | tp lg (us) | tp at code 6 (us) | ENC 4 pF (e) | ENC 20 pF (e) | tp hg, lg at 20 pF (us) |
|---|---|---|---|---|---|---|---|
| Limit | | 0.95 to 1.05 | 0.95 to 1.05 | 0.9 to 1.1, stretch | at most 300 | at most 600, stretch | no row |
| ss_cold_fast_rc | 14, 15 | 1.008 | 1.000 | 0.749 | 194 | 610 | 0.980, 0.973 |
| ff_hot_low_supply | 10, 10 | 1.003 | 0.982 | 0.859 | 256 | 795 | 1.003, 1.011 |
| ss_hot_fast_rc | 11, 12 | 0.978 | 0.991 | 0.812 | 255 | 789 | 0.989, 0.991 |
| ss_hot_fast_rc_low_supply | 11, 12 | 0.979 | 0.992 | 0.813 | 254 | 782 | 0.989, 0.992 |
| ff_hot_slow_rc | 0, 1 | 0.972 | 1.005 | 1.322 | 244 | 673 | 1.159, 1.106 |
| ff_hot_slow_rc_low_supply | 0, 1 | 0.973 | 1.007 | 1.323 | 244 | 670 | 1.159, 1.107 |

With mismatch (10 samples), the trimmed peaking time stays between 0.976 and 1.009 us at
ss_cold_fast_rc and between 0.970 and 1.009 us at ff_hot_slow_rc, at both gains.

## Misses

These rows are missed at the crossings:

- ENC at 20 pF (stretch), 610 to 795 e against 600 e at every crossing. It is missed at the
  signed-off corners too.
- Untrimmed peaking time (stretch), 0.749 to 1.323 us against 0.9 to 1.1 us at every crossing.
  The trim removes it.

At 20 pF and the slow-RC crossings the trim runs out of range. Code 0 leaves 1.159 us at high
gain and 1.107 us at low gain. No row asks for the peaking time at 20 pF.

Before the shaper's trim range was widened, the same configuration at commit 74c8d1e
(`taskset -c 4-5 signoff sim -j 2 crossings/crossings.toml shaper_loop csa_loop power pulse trim`,
2026-12-23, without the mismatch rows) missed the low-gain peaking time at
ss_cold_fast_rc (0.948 us at code 15, the end of the range), and met the high-gain one at
ff_hot_slow_rc_low_supply by 0.15% (1.0485 us at code 0). doc/failures.md has the fix.
