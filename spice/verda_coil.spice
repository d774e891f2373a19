* verda_coil: lumped model of one on-package coil (coils stand outside the drawn core).
* An inductor L in series with a fixed resistance that gives a quality factor of 8 at 3 GHz:
*   R = 2*pi*3 GHz*L/8.
* The resistance is fixed (no skin effect): at 0.1 GHz the gate line's four coils still add 30.7 ohm,
* which sets the low-frequency return loss (design review R3).
.subckt verda_coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*3e9*l/8}
.ends verda_coil
