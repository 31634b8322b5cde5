# Crossings

Each block's shortest bench run once at the crossings that the specification's ranges allow (supply
1.08 to 1.32 V, -20 to 85 C, transistors and passives apart), outside CI: `make crossings`
(configs/crossings.sh, corners in configs/crossings.toml, the sign-off's own benches and posts).

Run: `make crossings` on 2026-12-24 (03:55 to 04:06 UTC), one run a corner, no mismatch
(`--samples 0`), on the drawn core: lna, bias, rfpad, clamp and detector as their extractions (Magic's,
parallel fingers merged), testmux and por as schematics, the board lines as in the sign-off. The
pdown bench was run again at every corner at 04:25 UTC after its `as_printed` was set (the first run
printed the cold corners' fractions of a nA, which the command took for a missing unit prefix and
left unmeasured). The logs are build/crossings/BENCH.log of that run (not committed). After the
controller's gate netlist joined the pdown bench and the power-on reset gained its brown-out detector,
powerup and pdown were run again at every crossing (`signoff sim configs/crossings.toml BENCH --corner
C --samples 0`, 2026-12-24 06:06 to 06:12 UTC); their rows below are from those runs, and the
powerup bench now ends with VDDD dipping to 0.4 V for 10 us (TEST isolated after it at every crossing,
0.12 to 4.4 mV).

| corner | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -20 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | bcs |
| ff_wcs | ff | 1.2 V | 27 C | wcs |
| ss_bcs | ss | 1.2 V | 27 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

Which bench stands for which block: lna, sparam and noise; rfpad and clamp, esd; every block's leakage,
pdown; bias, startup; detector, detector; testmux, por and the controller, powerup. The sparam bench
also runs its stability grid (-20 and 85 C, 1.08 and 1.32 V) at each crossing.

| row (limit) | ss_cold_typ | ff_hot_low | ff_cold_high | ff_wcs | ss_bcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|
| s21 (at least 10 dB) | 11.80 | 11.18 | 12.76 | 13.04 | 11.81 | 12.85 | 11.95 |
| s11 (at most -8 dB) | -18.36 | -17.90 | -18.17 | -16.55 | -16.57 | -17.38 | -17.24 |
| nf (at most 5 dB) | 2.44 | 3.42 | 2.39 | 2.60 | 2.83 | 2.60 | 2.83 |
| esd_gate (at most 4 V, stretch) | 2.58 | 2.21 | 2.18 | 2.26 | 2.56 | 2.45 | 2.36 |
| pd_current (at most 2 uA) | 0.00060 | 0.592 | 0.025 | 0.075 | 0.0020 | 0.012 | 0.012 |
| det_step (at least 5 mV) | 9.18 | 5.84 | 10.04 | 10.88 | 8.25 | 10.83 | 8.07 |
| startup (at most 1000 ns) | 72.3 | 53.1 | 51.5 | 58.2 | 62.6 | 78.0 | 56.4 |
| powerup_reset (0 errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| stability (at least 1) | met at every crossing and grid point | | | | | | |

Every row is met at every crossing. Where a crossing came close:

- The detector's step with fast transistors, hot, at low supply: 5.8 mV against 5 mV (7.1 mV at the
  locked fast_hot, 1.32 V). A locked corner with `at` expresses the case, so it is kept as the project
  row det_step_low_supply (fast_hot at vdd = vddd = 1.08 V) in signoff/nipmatchlna.toml and runs in CI.
- S21 at the same crossing: 11.2 dB (the s21 row's worst locked corner, slow_hot, gives 11.6 dB).

## VDDD dipping to 0.4 V for 10 us

First run here as a bench of its own at tt: after the dip TEST read 288 mV, the controller still in the
test state its flops woke in, since the power-on reset's RC node drained only to VDDD plus a PMOS
threshold (failures notes, item 32). The power-on reset now has a brown-out detector, and the dip is
the last part of the powerup bench, so it runs in CI at the four locked corners and with powerup at
every crossing above.
