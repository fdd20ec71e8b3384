* Test pad for meas/: a minimum-loss 50 ohm to 500 ohm pad on each side (p, n), and a resistor
* across the 500 ohm side pair, so that DM and CM differ and the pad is unequal end to end.
* Minimum-loss pad from Z1 = 50 to Z2 = 500 ohm: series R = Z2 sqrt(1 - Z1/Z2) on the 500 ohm side,
* shunt R = Z1 / sqrt(1 - Z1/Z2) at the 50 ohm side; loss L = (sqrt(Z2/Z1) + sqrt(Z2/Z1 - 1))^2.
* Ports: lo_p lo_n (50 ohm side), hi_p hi_n (500 ohm side).
.subckt pad lo_p lo_n hi_p hi_n
Rsh_p lo_p 0 52.70463 $ 50 / sqrt(0.9)
Rsh_n lo_n 0 52.70463
Rse_p lo_p hi_p 474.3416 $ 500 sqrt(0.9)
Rse_n lo_n hi_n 474.3416
Rx hi_p hi_n 2000 $ DM only: 1000 ohm to the virtual ground in each DM half
.ends pad
