# Supply rejection with and without the load coils' supply filter

The psr bench at tt with 20 fixed-seed mismatch samples, schematic, signoff 1.6c, on the circuits of
commit be4f3ad (coils with their spirals' capacitance, Ld 10.4 nH). The run without the filter is a
copy of that tree in which XLd_p and XLd_n take vdd in place of the filtered node vdl (the filter's
resistor and capacitors stay, unloaded).

    signoff sim signoff/verlna.toml psr --corner tt --schematic --samples 20 -j 4

| circuit | psr_db, worst of 20 | psr_db, best | aps_dm_max_db, worst | aps_cm_max_db | adm_db, least |
|---|---|---|---|---|---|
| with the filter (20 ohm, 20 pF) | 61.25 (sample 10) | 87.13 | -45.67 | -4.47 | 14.76 |
| Ld straight to vdd | 44.75 (sample 10) | 70.58 | -29.14 | 0.96 | 14.79 |

The filter takes 16.5 dB off the worst sample's supply-to-differential gain and 5.4 dB off the
common-mode gain's peak, and leaves the differential gain alone (adm_db within 0.03 dB). The same
sample is worst in both runs, since the coils' mismatch sets it. Without the filter the circuit
still meets the 30 dB row and the 40 dB stretch row at tt, by 4.8 dB.
