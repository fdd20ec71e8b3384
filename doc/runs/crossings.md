# Crossings of the corners (run outside CI)

Each block's shortest benches, run once at the crossings that the specification's ranges allow, on
the circuits of commit 724ba5a with the core extracted from its layout, signoff 1.6c, 2026-12-24.
sp covers the core, the coils and the mixer load, noise the core and the coils, startup the
reference and the cascode stack (vcas_v, pmos_vds_v), wake the order in which the bias comes up,
tran the whole circuit from EN, and psr (20 fixed-seed mismatch samples) the halves' matching.

The corners were added in a scratch configuration that includes the project's own:

    include = "signoff/verlna.toml"
    [[corner]]
    name = "ff_hot_lowv"       # fast and hot at low supply
    process = "ff"
    vdd = 1.62
    temp = 85
    res = "low"
    cap = "low"
    [[corner]]
    name = "ss_hot_highv"      # slow and hot at high supply
    process = "ss"
    vdd = 1.98
    temp = 85
    res = "high"
    cap = "high"
    [[corner]]
    name = "ff_rchigh_cold"    # fast transistors, slow passives
    process = "ff"
    vdd = 1.98
    temp = -40
    res = "high"
    cap = "high"
    [[corner]]
    name = "ss_rclow_hot"      # slow transistors, fast passives
    process = "ss"
    vdd = 1.62
    temp = 85
    res = "low"
    cap = "low"

    signoff sim CROSSINGS.toml BENCH --corner ss_cold,ff_hot_lowv,ss_hot_highv,ff_rchigh_cold,ss_rclow_hot -j 5
    signoff sim CROSSINGS.toml psr --corner (the same) --samples 20 -j 5

Slow and cold at low supply (ss, -40 C, 1.62 V) is the corner ss_cold of the locked file; it was
run again with the others. The passive crossings take the temperature and supply of the extreme
that they stress: fast transistors with slow passives at -40 C and 1.98 V (most gain), slow
transistors with fast passives at 85 C and 1.62 V (least gain).

| figure (row limit) | ss_cold | ff_hot_lowv | ss_hot_highv | ff_rchigh_cold | ss_rclow_hot |
|---|---|---|---|---|---|
| sdd21_db (>= 10) | 14.69 | 14.63 | 13.05 | 14.93 | 15.84 |
| sdd11_db (<= -8) | -15.27 | -19.65 | -18.62 | -15.16 | -23.41 |
| k_dd_min / k_cc_min (>= 1) | 7.20 / 6.17 | 4.44 / 4.08 | 11.76 / 7.47 | 6.11 / 5.37 | 6.22 / 5.38 |
| delta_dd_max / delta_cc_max (<= 1) | 0.977 / 0.945 | 0.979 / 0.960 | 0.971 / 0.937 | 0.977 / 0.945 | 0.979 / 0.960 |
| f_peak_ghz (2.30 to 2.60) | 2.43 | 2.425 | 2.43 | 2.45 | 2.45 |
| nf_db (<= 5) | 2.42 | 3.21 | 4.15 | 2.11 | 3.18 |
| psr_db, worst of 20 (>= 30) | 60.95 | 58.97 | 61.86 | 62.20 | 58.79 |
| settle_err_pct (<= 5) | 1.4e-5 | 6.1e-6 | 3.0e-6 | 7.2e-6 | 1.3e-5 |
| idd_final_ma | 3.55 | 6.75 | 4.77 | 3.97 | 6.22 |
| power_mw (tt only, <= 10.8) | 5.75 | 10.94 | 9.44 | 7.86 | 10.08 |
| vcas_v / pmos_vds_v | 1.256 / 0.364 | 1.041 / 0.579 | 1.123 / 0.857 | 1.148 / 0.832 | 1.152 / 0.468 |
| tran gain_db (>= 10) | 14.68 | 14.63 | 13.05 | 14.93 | 15.84 |
| wake_peak_ratio (<= 1.5) | 1.285 | 1.052 | 1.054 | 1.112 | 1.230 |
| wake_us | 0.54 | 0.28 | 0.40 | 0.45 | 0.34 |

Every block works and every row holds at every crossing, so no crossing was added as a corner. The
power row binds at tt only; at ff, 85 C and 1.62 V the supply power is 10.94 mW, which the
specification does not limit there. The least margins are NF at slow and hot with a high supply
(4.15 dB) and PSR with slow transistors and fast passives (58.79 dB).
