Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from single
runs at the typical corner unless a corner is named.

Source resistor temperature
---------------------------

The noise bench first set the source resistor to 290 K with an instance
expression, ``dtemp={16.85-temper}``. In ngspice 45 that expression breaks the
resistor: a 1 kohm series element between two 50 ohm ports gave S11 of -2.14
(a magnitude above one), and a 1 kohm resistor in ``.noise`` gave
9.6e-12 V/sqrt(Hz) instead of 4.0e-9. The source and load resistors of the
noise bench are now noiseless (``noisy=0``) and the post script adds the noise
of a 50 ohm source at 290 K, which is the standard definition and does not
depend on the corner's temperature. The noise-figure script is tested on a
resistive 3 dB pad at 27 C and 85 C.

Drain load left unresonated
---------------------------

The first core used a 6 nH drain inductor, whose 80 ohm reactance at 2.14 GHz
shunted the drain and left the drain capacitance (about 0.3 pF with the
buffer) unresonated. S21 was 6.5 dB. The drain inductor and the de-Q resistor
were then set together with the real buffer in place: 8 nH and about 150 ohm
give S21 of 12.8 to 13.2 dB with a 0.4 dB window.

Sinker gate resistor too large
------------------------------

With Rph near 160 ohm and the sinker at 570 uA, the sinker's IM3 current at
2.14 GHz was 12% of the input device's and lagged it by 34 degrees, so the
sinker did not move the IIP3. Rph and the sinker's 0.38 pF gate form a pole
near 2.6 GHz that cut the sinker's gate swing to about half of the gate
voltage, and the swing enters the IM3 current cubed. The sinker was also biased
past the peak of its third-order term. Rph is now about 30 ohm and the sinker
diode takes 20 uA (about 290 uA in the sinker). The sinker's IM3 current is
about half of the input device's, and the IM3 at the drain node fell from -69.5
to -76 dBc at -30 dBm a tone. A larger Rph, tried at about 100 ohm to align
the phases, lost more in swing than it gained.

Match centre too high with the final buffer
-------------------------------------------

The lvt follower of the output buffer raised S21 to 15.2 dB and, through the
drain node, moved the input match up in frequency: S11 reached -6.95 dB at
1.9 GHz. Lg was raised from 5 to 6.2 nH and the drain load retuned (see above),
which gives S11 of -10 dB or lower across the band.
