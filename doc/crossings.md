# Crossings

Each block's shortest bench run once at the crossings that the specification's ranges allow (supply
1.08 to 1.32 V, -20 to 85 C, transistors and passives apart), outside CI: `make crossings`
(configs/crossings.sh, corners in configs/crossings.toml, the sign-off's own benches and posts).

Run: `make crossings` at commit c9636a2 on 2026-12-25 (16:04 to 16:18 UTC), one run a corner, no
mismatch (`--samples 0`), on the drawn core: lna, bias, rfpad, clamp and detector as their extractions
(Magic's, parallel fingers merged), testmux, por and the controller's supply switch as schematics, the
board lines and their vias as in the sign-off, the controller's routed netlist in the pdown bench. The
logs are build/crossings/BENCH.log of that run (not committed). The script ended non-zero because the
three pads' ESD rows miss at every crossing, as they do at the locked corners (signoff/pending).

| corner | transistors | supply | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -20 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ff_cold_high | ff | 1.32 V | -20 C | bcs |
| ff_wcs | ff | 1.2 V | 27 C | wcs |
| ss_bcs | ss | 1.2 V | 27 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

Which bench stands for which block: lna, sparam and noise (each with the one-pole and, as the
multi-pole rows ask, the multi-pole network); rfpad and clamp, esd; every block's leakage, pdown; bias,
startup; detector, detector; testmux, por and the controller, powerup. The sparam bench also runs its
stability grid (-20 and 85 C, 1.08 and 1.32 V) at each crossing.

| row (limit) | ss_cold_typ | ff_hot_low | ff_cold_high | ff_wcs | ss_bcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|---|
| s21 (at least 10 dB) | 11.95 | 11.46 | 13.09 | 13.37 | 12.04 | 13.13 | 12.23 |
| s11 (at most -8 dB) | -17.75 | -17.68 | -17.47 | -16.78 | -16.57 | -17.36 | -16.99 |
| nf (at most 5 dB) | 2.38 | 3.32 | 2.31 | 2.52 | 2.76 | 2.53 | 2.74 |
| multipole_s21 (at least 10 dB) | 10.71 | 10.22 | 11.86 | 12.13 | 10.81 | 11.90 | 11.00 |
| multipole_s11 (at most -8 dB) | -18.24 | -19.47 | -20.13 | -18.15 | -18.29 | -18.21 | -18.88 |
| multipole_nf (at most 5 dB) | 3.53 | 4.67 | 3.46 | 3.78 | 4.01 | 3.78 | 4.00 |
| esd_gate_gated (at most 4 V) | 2.46 | 2.06 | 2.06 | 2.14 | 2.42 | 2.32 | 2.23 |
| esd_pad_rfin (at most 10 V, missed) | 15.85 | 13.96 | 14.26 | 14.01 | 15.35 | 14.73 | 14.73 |
| esd_pad_test (at most 10 V, missed) | 15.77 | 13.91 | 14.19 | 13.96 | 15.27 | 14.68 | 14.67 |
| pd_current (at most 2 uA) | 0.00018 | 0.332 | 0.0071 | 0.032 | 0.00091 | 0.0056 | 0.0056 |
| det_step (at least 5 mV) | 11.22 | 7.50 | 12.97 | 13.71 | 10.40 | 13.49 | 10.32 |
| startup (at most 1000 ns) | 67.8 | 51.2 | 47.8 | 54.3 | 58.7 | 61.1 | 52.9 |
| powerup_reset (0 errors) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| stability (at least 1) | met at every crossing and grid point, 1.021 at least | | | | | | |

The RFOUT pad reads as RFIN, and the rows on the nodes behind the pads (the test mux's inner node,
the LNA's d2 and M2's gate to drain, the detector's follower gate) hold at every crossing, 3.66 V at
most (d2 at ss_bcs). Every other row is met at every crossing. Where a crossing comes close:

- Fast transistors, hot, at low supply give the die its least gain. Behind the multi-pole network
  S21 is 10.22 dB there against 10.48 dB at slow_hot, and NF 4.67 dB. The project rows
  multipole_s21_low_supply and its mismatch twin (fast_hot at vdd = vddd = 1.08 V) hold this case in
  CI.
- The detector's step at the same crossing: 7.50 mV against 5 mV. It runs in CI as the project rows
  det_step_low_supply and det_step_low_supply_mismatch.

## Beyond the crossings

The crossings pair the passives' corners with the transistors' only at 1.2 V and 27 C. Behind the
multi-pole network the fast passives (bcs) cost most of the gain, so we ran the sparam bench with
them at 1.08 V and at 85 C too (commit c9636a2, 2026-12-25 16:19 UTC, corners of a configuration in
build/, not committed, extracted core):

| transistors, passives | 1.08 V, 85 C | 1.08 V, 27 C |
|---|---|---|
| ss, bcs | 9.60 dB | 10.03 dB |
| tt, bcs | 9.93 dB | 10.40 dB |
| ff, bcs (ff_hot_low at 85 C) | 10.22 dB | 10.77 dB |
| tt, typical | 10.40 dB | 10.88 dB |

Slow or typical transistors with fast passives, hot, at low supply miss 10 dB behind the multi-pole
network. The one-pole network keeps 10.84 dB or more at each of these points. Neither the locked
corners nor the crossings take that pairing, so no row judges it; signoff/pending lists it.

## VDDD dipping to 0.4 V for 10 us

First run here as a bench of its own at tt: after the dip TEST read 288 mV, the controller still in the
test state its flops woke in, since the power-on reset's RC node drained only to VDDD plus a PMOS
threshold (failures notes, item 32). The power-on reset now has a brown-out detector, and the dip is
the last part of the powerup bench, so it runs in CI at the four locked corners and with powerup at
every crossing above.
