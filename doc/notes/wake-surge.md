# Supply surge at each rise of EN

Seen: the wake bench (EN up at 50 ns, down for 50 ns at 1.55 us, up again) on the circuits of
commit 16e6373 gave peak supply current over the settled one of 3.90 at tt, 5.56 at ss_cold and
6.09 at ff_cold on the first rise, and 3.73, 5.10 and 5.90 on the second (signoff sim wake at the
five corners, schematic, with meas/wake.py). The surge lasts about 200 ns.

Cause: the bias came up out of order. ib_core charged vb's 5 pF in about 40 ns, while the cascode
gates (2.3 pF each behind 10 kohm, from a 40 uA stack) took several hundred. The mirror's replica
cascode Mr, whose gates sit on cg_p and cg_n, was off meanwhile, so nothing held vb (it rose to
1.73 V), and Rb carried it to the M1 gates. When the cascodes came up, M1 conducted at that
overdrive until vb fell back.

Fix: Ms, a diode of Mr's size from vb to xb beside Mr, carries ib_core while the cascode gates are
low and holds vb within about 0.1 V of its final value. Once Mr is on, Ms sits below its threshold
(0.46 V across it at ss_cold) and carries under 1 % of ib_core, so the mirror still copies M1's
drain voltage through Mr. On commit be4f3ad's circuits the same runs give 1.078 at tt, 1.288 at
ss_cold (the worst), 1.140 at ss_hot, 1.112 at ff_cold and 1.021 at ff_hot, on either rise, and
wake_us 0.17 to 0.53 us. The row wake_peak_ratio (at most 1.5) of signoff/verlna.toml holds it.
