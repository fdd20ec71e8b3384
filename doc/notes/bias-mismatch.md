# Reference current spread under mismatch

Seen: with a K = 4 reference, MN1 4.9 um (2 fingers) and MN2 19.6 um at M1's current density, the
20-sample psr run at ss_cold (signoff sim psr --corner ss_cold --samples 20) gave idd_ma 2.70 to
4.61 mA, 14.3 % sigma about 3.51 mA. The small-signal benches void a run below 2.35 mA.

Cause: the beta multiplier sets I R = Vgs(MN1) - Vgs(MN2), 50 to 70 mV with K = 4. The Vt offset of
the small pair (several mV sigma at 4.9 x 0.15 um) is a tenth of that and moves the current by
about as much. An operating point of each sample (MN1 9.8 um case below) split the spread: sigma
13 % for MN1's current, 2 % for ib_core / I(MN1), 4 % for idd / ib_core. A wider R (2.85 x 10 um)
changed it from 11.0 to 10.7 %, PMOS mirrors at L 1 to 10.3 %: neither is the cause.

Attempts, each the same 20-sample run at ss_cold with R retuned for about 4.8 mA at tt:
1. MN1 9.8 um, MN2 39.2 um (K = 4, twice the area): 11.0 % sigma, 2.88 to 4.30 mA.
2. MN1 19.6 um, MN2 78.4 um (K = 4, four times the area, 2 uA/um): 9.0 %.
3. MN1 9.8 um, MN2 78.4 um (K = 8, I R 71 mV at ss_cold, 84 mV at tt): 7.9 %, 3.06 to 4.17 mA.

Fix: attempt 3 (commit fa42121); the plan's K = 4 became 8 for it. Its cost is MN2's area and MN1
at 4.1 uA/um, about half of M1's density, so gm tracking between reference and core is not exact
(Sdd21 15.4 to 19.4 dB over the five corners in the signoff run of 2026-12-24). At ss_cold,
3 sigma below the mean is 2.69 mA, above the 2.35 mA threshold.
