# PMOS threshold near 1 V at ss, -40 C, 1.62 V

Seen: in the first sizing of bias_gm the PMOS mirrors at a usual 5 to 10 uA/um left too little
voltage for the NMOS side at ss_cold (1.62 V).

Cause: pfet_01v8 has |Vth| near 1 V at the slow, cold corner; a PMOS diode in strong inversion then
takes 1.2 V or more of a 1.62 V supply.

Fix: all PMOS mirror fingers 10 um x 0.5 um at about 1 uA/um (moderate inversion), which keeps Vsg
at 1.18 V at ss_cold and leaves vp at 0.44 V for the cascode, MN2 and R (operating point of the
schematic at ss_cold, hsa mode, commit fa42121; also in the header of circuits/bias_gm.sp).
