# Reference current spread under mismatch

Seen: with MN1 4.9 um (2 fingers) and MN2 19.6 um at M1's current density, the 20-sample psr run at
ss_cold (signoff sim psr --corner ss_cold --samples 20) gave idd_ma 2.70 to 4.61 mA, 14.3 % sigma
about 3.51 mA. The void threshold of the small-signal benches is 2.35 mA.

Cause: the beta multiplier sets I R = Vgs(MN1) - Vgs(MN2), 50 to 70 mV here. The Vt offset of the
small pair (about 6 mV sigma for 4.9 x 0.15 um) is a tenth of that, and moves the current by about
as much; the 1:10 mirror Mb -> M1 adds a few percent.

Fix (first attempt): MN1 9.8 um (4 fingers), MN2 39.2 um (16 fingers) at the same 40 uA, R retuned
to 5.0 um. Same run: 2.88 to 4.30 mA, 11.0 % sigma about 3.49 mA. The cost: MN1 runs at 4.1 uA/um,
half of M1's density, so gm tracking between reference and core is no longer exact
(Sdd21 15.4 to 19.4 dB over the five corners).

Still open: 3 sigma at ss_cold (2.34 mA) touches the void threshold. Larger K, a larger pair, or a
longer Mb are the next steps when the corners and mismatch are closed.
