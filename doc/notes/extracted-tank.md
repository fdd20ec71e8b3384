# Load tank 6 % low on the extracted core

Seen: with the core extracted from its first layout, the sp bench at tt gave f_peak_ghz 2.29 against
2.435 on the schematic with its wire-load estimates, Sdd21 15.15 dB and Sdd11 -19.47 dB (every row
still met).

Cause: the drawn drain straps carry more capacitance than the schematic's estimates: 33 fF a side
from d to x (Cwd was 15 fF to vss), 10 fF between d_p and d_n, and the fourth-metal buses' own.

Fix: Ld retuned from 10.4 nH to 9.5 nH, which puts f_peak_ghz at 2.435 GHz at tt and 2.415 to
2.475 GHz over the five corners on the extracted core (signoff run of commit 724ba5a). The core's
schematic now has no wire loads, so its own tank peaks higher (2.51 to 2.63 GHz); the rows are
judged on the extraction.
