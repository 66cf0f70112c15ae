Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from runs of
the project's benches during the first design pass, at the typical corner
unless a corner is named. Runs before the bias block was in place used fixed
bias currents.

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
were then set together with the real buffer in place. The final 8 nH and about
110 ohm give S21 of 13.0 to 14.6 dB over the corners with a window of 0.6 dB
or less.

Sinker gate resistor too large
------------------------------

With Rph near 160 ohm and the sinker at 570 uA, the sinker's IM3 current at
2.14 GHz was 12% of the input device's and lagged it by 34 degrees, so the
sinker did not move the IIP3. Rph and the sinker's 0.38 pF gate form a pole
near 2.6 GHz that cut the sinker's gate swing to about half of the gate
voltage, and the swing enters the IM3 current cubed. The sinker was also biased
past the peak of its third-order term. With Rph at about 30 ohm and the sinker
diode at 20 uA (about 290 uA in the sinker), the sinker's IM3 current became
about half of the input device's, and the IM3 at the drain node fell from -69.5
to -76 dBc at -30 dBm a tone. A larger Rph, tried at about 100 ohm to align
the phases, lost more in swing than it gained. Rph was later cut to about
15 ohm for noise (see below).

Match centre too high with the final buffer
-------------------------------------------

The lvt follower of the output buffer raised S21 to 15.2 dB and, through the
drain node, moved the input match up in frequency: S11 reached -6.95 dB at
1.9 GHz. Lg was raised from 5 to 6.2 nH and the drain load retuned (see above),
which gives S11 of -10 dB or lower across the band.

Noise figure over 5 dB at ss_hot
--------------------------------

The first whole sign-off run gave a noise figure of 5.50 dB at 2.4 GHz at
ss_hot, against 4.17 dB at tt. M1 made 45% of the output noise, and the
noise rose steeply with frequency, as M1's drain noise referred to the input
grows with the square of frequency over its effective fT. The buffer's 65 ohm
gate resistor and Rph added about a quarter. M1 was widened from 40 x 3 um to
40 x 4 um and its current raised from about 7 to 9 mA (IBN mirror 29:3 instead
of 22:3), Cex cut from about 0.6 to 0.53 pF with Ls from 1 to 0.85 nH, Rph cut
to about 15 ohm and the buffer's gate resistor halved to about 33 ohm. The
noise figure is now 4.42 dB at ss_hot and 3.39 dB at tt, S11 stays at -8.0 dB
or lower, and the supply power at tt rose from 23.1 to 26.4 mW. A smaller Cex
(about 0.3 pF) gave 4.1 dB at ss_hot but narrowed the match until S11 reached
-4.9 dB at ff_hot.

Noise figure over 5 dB on the extracted core
--------------------------------------------

The first extraction of lna_core gave a noise figure of 5.07 dB at ss_hot
(4.49 dB on the schematic) and 3.89 dB at tt, with S21 down by 0.6 dB. The
drawn core adds about 70 fF on the sinker's gate side (PGM to VDD 31 fF and to
X 14 fF, from the metal 1 stripes along Mp's 80 fingers, CN to VSS 34 fF from
Cc's bottom plate) and 35 fF from G and GM1 to S. Removing these capacitors one
group at a time from the extracted netlist lowered the noise figure at ss_hot by
0.36 dB (sinker gate side) and 0.15 dB (G to S). Every group loads G, so the
input resonance moved down and the noise figure rose at 2.4 GHz, the band edge
where M1's noise dominates. Turning Cc over, so that its bottom plate sits on G,
made it 0.03 dB worse. Lg was cut from 6.2 to 5.6 nH to put the match back in
the band. The noise figure is then 4.73 dB at ss_hot and 3.63 dB at tt
(noise bench on the extracted core), S11 is -7.6 dB or lower and the S21
window narrows from 1.0 to 0.7 dB. A smaller Cex (13 to 15 um square) with Lg
at 6.0 to 6.4 nH gave 4.35 to 4.66 dB at ss_hot but raised S21 by up to
0.8 dB, which lowered the two-tone IIP3 at RFOUT by 0.8 dB at tt with the first
output stage. Once the push-pull output stage had put the IIP3 at RFOUT 2.6 dB
or more above its row, Cex was cut to 15 um square with Lg kept at 5.6 nH. On
the extracted core the noise figure is then 3.36 dB at tt and 4.37 dB at
ss_hot, S11 is -6.99 dB at ff_hot, its worst, and the IIP3 at RFOUT falls by
0.2 to 0.3 dB.

Two-tone levels
---------------

With the clamp bias on the schematic, the two-tone at -30 and -25 dBm a tone
gave an IM3 slope of 3.34 dB/dB at D at ss_cold, outside the 3 +/- 0.3 that
the measurement accepts, so the run gave no figure. Lowering the levels to -35
and -30 dBm passed there but failed at ff_hot on the extracted core (3.33).
Two more levels at ff_hot gave 2.60 dB/dB between -45 and -40 dBm and 2.68
between -40 and -35, so at D the IM3 reaches the simulator's floor below
-35 dBm, about 90 dB under the tones. With the final sinker bias and output
stage, every corner gives 2.99 to 3.14 dB/dB at -30 and -25 dBm (twotone
bench on the extracted core), and the levels stay there.

Sinker current set by the diode's drain voltage
-----------------------------------------------

The sinker Mp ran at 150 uA at ss_cold and 726 uA at ff_hot, against 14 and
28 uA in its 1:8 diode, because Mp sits at 1.02 to 1.07 V source to drain and
the diode at its own Vsg of 0.48 to 0.87 V, and a 0.15 um device at these
currents changes its current by 150 to 190% per volt of drain voltage. The
diode was replaced by a 5-finger reference device whose drain is held one
NMOS Vgs below VDD by a long NMOS clamp (gate on PDB), with a single
finger that feeds the clamp. The reference's drain then follows X within
+0.01 to -0.09 V over the corners (op runs on the schematic), and the sinker
takes 196 uA at ss_cold, 308 uA at tt and 508 uA at ff_hot from the same four
IBP units. For the drawing, the reference device became six fingers (three
two-finger units in Mp's common centroid) on five IBP units, which keeps the
sinker current within 5%, and the clamp, its feeder finger and the power-down
pull-up moved to lna_bias (xmclamp, xmsinkfeed, xmoffpbias), joined to the
core through the PBIAS port.

Sinker bias node reactive at the tone spacing
---------------------------------------------

With the new bias and the 6 kohm gate bias resistor, the sinker's gain on the
IIP3 at D fell at ff_cold from 2.02 dB with the old diode to 1.32 dB (both
copies side by side in one two-tone run with the bench's tones), and at tt
from 2.88 to 2.56 dB (twotone bench, schematic). The bias node, a feedback
loop through the clamp, measures about 4.8 kohm at -18 degrees at 10 MHz
against about 2 kohm, resistive, for the old diode. The tone spacing therefore
met a reactive termination at the sinker's gate, and the lower and upper IM3
products of the sinker moved apart, to 23 and 46 degrees from anti-phase with
those of M1 at ff_cold. Both a 2 pF decoupling capacitor at the bias node and
an 18 kohm gate bias resistor brought ff_cold back to 2.04 dB, with the two
products within 6 degrees. The resistor was kept, because it adds no device
and less noise at CN. Rb (Cc + Cgp) is now about 60 ns, and the wake-up at
ss_cold is 0.78 us on the schematic.

Sinker gain on the IIP3 under 3 dB
----------------------------------

The sinker_gain_d row (3 dB at every corner) is met at ss_cold only. Swept with
an ideal IBP source (twotone bench at -30 dBm a tone, 100 to 600 uA in the
sinker), the sinker's IM3 current at D reaches at most 0.48 of that of M1 at
tt, 0.38 at ss_hot and 0.42 at ff_hot, where 0.5 in phase is the least for
3 dB. At ff_cold it reaches 0.6 to 0.7 but stays 33 to 42 degrees from
anti-phase, which bounds the gain near 2 dB at any current. With the sinker
at 200 to 500 uA, the gain is 3.72 dB at ss_cold, 2.94 dB at tt, 1.70 dB at
ss_hot, 2.05 dB at ff_hot and 2.07 dB at ff_cold. The bias cannot close this,
because more current moves Mp past the peak of its third-order term. A
stronger sinker (more gate swing through a larger Cc, or a wider Mp) adds
capacitance at G, and the ff_cold phase comes from the core.

Three designs of the sinker's bias were run at every corner against this row
and against the 2 dB row at RFOUT (twotone bench, gain at D in dB):

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - 1:8 diode at its own Vsg, 6 kohm Rb (schematic, figures of the design review)
     - 3.19
     - 3.59
     - 1.89
     - 1.51
     - 1.81
   * - clamped bias device, 6 kohm Rb (schematic)
     - 2.56
     - not run
     - not run
     - not run
     - 1.32
   * - clamped bias device, 18 kohm Rb (schematic)
     - 2.94
     - 3.72
     - 1.70
     - 2.05
     - 2.07

The last design, drawn and extracted with the push-pull output stage, gives
2.21, 2.97, 1.92, 1.69 and 1.33 dB at D and 1.14, 1.99, 0.87, 0.39 and
1.00 dB at RFOUT in the same order of corners (twotone bench, CI run of
revision 0ae6e7d). The same records, now made by the model bench from decks of its own
(CI run of revision 2ab9e8a), give 2.13, 2.97,
1.99, 1.57 and 1.31 dB at D and 1.11, 1.99, 0.91, 0.35 and 0.99 dB at RFOUT;
the IIP3 with the sinker's bias on moves by up to 0.12 dB between the two
benches. They run the same circuit and tones and differ only in the order of
the records and a 1 Tohm resistor on IBP, so this is the spread of the
transient's integration at the 8 ps step. Both rows stay in the
configuration as stretch rows of the project's own, printed with their
figures, and in signoff/pending.

Output follower IM3 above the core's
------------------------------------

With the extracted core, the two-tone bench at tt gave an IIP3 of -0.38 dBm at
RFOUT against +6.60 dBm at D. Splitting the IM3 at RFOUT into the part carried
from D and the buffer's own part showed the follower's own IM3 about 12 dB
above the core's and within 20 degrees of it in phase, so the two added. The
follower's gate-source voltage followed the whole 50 ohm output current on
6.3 mA of bias. The follower now has a drain resistor of about 27 ohm whose
voltage drives the sink's gate through 3 pF, so the sink pulls less as the
follower pushes more and the follower carries about a third of the output
current swing. The buffer's own IM3 fell by 11 dB at tt. The IIP3 at RFOUT is
+3.75 dBm at tt and +2.74 dBm or more at every corner, with the same 0.18 pF
at the input and a supply power of 27.6 mW at tt.

Two other stages were tried first, in a bench of the buffer alone driven at
the level of D at tt:

- Tying the follower's body to its source in a deep n-well raised the gain by
  0.3 dB but also raised the IM3 by 2 dB.
- A complementary follower with a PMOS below the output lowered the IM3 by 11
  to 16 dB, but its PMOS gate had to sit at -0.03 to -0.2 V. The pfet_01v8
  threshold is about 0.7 V, and the output is one NMOS gate-source voltage
  below D, at 0.83 to 0.93 V.

Sinker gain at RFOUT limited by the core
----------------------------------------

With the new output stage the sinker's gain at RFOUT is 1.17 dB at tt and 0.21
to 1.70 dB over the corners (two-tone bench), against at least 2 dB. An output
stage that adds IM3 in phase with the core's can only lower this figure below
the sinker's gain at D, which is 2.19 dB at tt and 1.37 to 2.44 dB over the
corners, under 2 dB at ss_hot, ff_hot and ff_cold. The output stage cannot
close the row unless its own IM3 cancels part of the core's, which would make
the figure a property of the buffer rather than of the sinker.

Buffer bias leg short of headroom
---------------------------------

At ss_cold the VGS/R leg ran at 29 uA into a 1:5 mirror. An operating point of
the whole circuit gave 0.133 V across xmfollow, and 0.317 V across xmvgsbias
against its saturation voltage of 0.218 V (0.408 V against 0.310 V at ss_hot).
The saturation voltage of xmvgsbias follows the reference's gate drive, so
the margin has to come from the gate-source drops below it. The leg now runs at
about 15 uA into a 1:10 mirror with 1 um long PMOS devices, and xmvgs is four
times wider. Its resistors are 1.41 um wide, a width of the kit, in place of
1 um. IBB is 167 uA at tt and the stage draws 6.85 mA. The operating points
now give these margins:

.. list-table::
   :header-rows: 1

   * - corner
     - xmfollow vds, vdsat
     - xmvgsbias vsd, vdsat
   * - ss_cold
     - 0.367 V, 0.046 V
     - 0.470 V, 0.218 V
   * - ss_hot
     - 0.628 V, 0.067 V
     - 0.615 V, 0.310 V
   * - ss_cold, resistors low
     - 0.330 V, 0.050 V
     - 0.439 V, 0.251 V
   * - ss_hot, resistors low
     - 0.576 V, 0.072 V
     - 0.571 V, 0.358 V

Extracted core against the schematic
------------------------------------

With the final design (Lg 5.6 nH and Cex 15 um square, set for the extracted
core), the same benches were run with lna_core from its schematic and from its
extraction, with lna_bias and lna_buffer from their schematics in both
(``signoff sim`` with and without ``--schematic``, sp, noise and stab at the
five corners, on revision ee6f1ba, whose circuits are unchanged since):

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted core
     - move
   * - S21 lowest, dB
     - 15.12 (ss_hot) to 16.03 (ff_cold)
     - 14.46 to 15.39
     - -0.64 to -0.71
   * - S21 window, dB
     - 0.25 to 0.29
     - 0.53 to 0.56
     - +0.24 to +0.30
   * - S11 highest, dB
     - -6.04 (ff_hot) to -8.12 (ss_cold)
     - -6.99 (ff_hot) to -8.87 (ss_cold)
     - -0.75 to -0.99
   * - noise figure highest, dB
     - 3.02 (tt), 3.88 (ss_hot)
     - 3.36 (tt), 4.37 (ss_hot)
     - +0.21 to +0.49
   * - K lowest
     - 61.7 (ff_cold) to 83.4
     - 55.1 (ff_cold) to 75.0
     - -5.9 to -9.0
   * - \|Delta\| highest
     - 0.961 to 0.973
     - 0.961 to 0.974
     - +0.001

The extraction adds about 100 fF that loads G, on the sinker's gate side and
between G and S (see above), and about 190 fF on X. The first lowers the input
resonance, so the match moves down in the band: S11 improves at its upper
edge, where the schematic with the same Lg and Cex is tuned high, and the
noise figure and S21 fall at 2.4 GHz, which also widens the S21 window. The
capacitance on X shunts part of M1's current away from M2 near 2.4 GHz. K
falls with the gain and \|Delta\| barely moves. Every figure keeps its row.

Follower off in its own fit bench
---------------------------------

The first run of the model bench fitted the output stage from a two-tone whose
tones came from a ``sin(0 ...)`` source with the drain's bias given as its DC
value. In a transient the sine's offset replaces the DC value, so the
follower's gate sat at 0 V and the stage passed its input through the
capacitances only (0.0155 V/V, 88 degrees). The fitted follower cubic was then
meaningless, and the model's IIP3 at 2.14 GHz missed the transistors' by
3.1 dB at ff_cold. The offset of the sine is now the drain's bias, and the
stage's gain in that bench is 0.79 V/V, as in the whole amplifier.
Runs: ``signoff sim signoff/meisink.toml model --corner ss_hot,ff_cold`` on
revision d14d040, and the same records fitted again with the mended deck of
revision 399a832.

Clip of the model added IM3
---------------------------

The model's clips at the core current and at the follower's sink were first of
eighth order, x / (1 + (x/L)^8)^(1/8). At -25 dBm a tone, the core's peak
current reached half of its limit, and the clip's ninth-order term added IM3
near that of the fitted cubic: the model's IM3 slope was 2.2 dB/dB at tt.
Clips of sixteenth order leave the slope at 2.9 to 3.0 dB/dB. Runs: the model
bench at tt on the working tree before revision d14d040, before and after the
change of order.

Real cubics with the wrong relative phase
-----------------------------------------

With real coefficients, the core's and the follower's IM3 reached the output
in phase or in antiphase only, while the transistors' core products lie up to
37 degrees from that (143 degrees at ff_cold). Each cubic now acts on its input
through a first-order all-pass whose time constant gives its products the
measured phase at 2.14 GHz, so the two add as they do in the transistors.
Runs: the fits of the model bench at tt, ss_hot and ff_cold on the records of
revision d14d040; the all-pass came with revision 399a832.

Follower gain and output resistance from the gain alone
-------------------------------------------------------

Fitted to the drain-to-output transfer only, the follower's gain and output
resistance trade against each other, since the load is nearly real: the fit
gave 1.2 to 2.6 V/V behind 26 to 120 ohm over the corners. The model bench now
measures the output impedance with the input terminated, takes the output
resistance from it (3 to 6 ohm) and fits only the gain (0.85 V/V). Runs: the
same fits on the records of revision d14d040, and the model bench of revision
399a832 at ff_cold and ss_hot.

Integration step of the model's two-tone
----------------------------------------

At the 8 ps step of the transistor two-tone, the model's IIP3 moved by up to
0.3 dB with the all-pass time constant, which cannot change it in theory. At
4 ps it stays within 0.02 dB of a 1 ps run, so the model's two-tone runs at
4 ps. The transistor records stay at 8 ps, which the IM3 slope check covers. Runs:
tests/cases/model_known.sp at 8, 4, 2 and 1 ps with the model of revision
399a832.

CI over 30 minutes with the model bench
---------------------------------------

With the model bench added beside the twotone bench, a clean-clone CI took
31.5 minutes (1891 s), of which the sign-off run's rows took 1608 s and its
faults 213 s. The whole-circuit two-tone ran three times at each corner (the
twotone bench, its sinker-off record and the model bench), and the sinker-off
record ran in every mismatch sample although no row reads it there. The
transistor two-tone at each corner, with and without the sinker's bias, now
runs once, in the model bench, whose figure transistor_iip3_dbm the rows
iip3_transistors and iip3_transistors_typical read; the twotone bench runs
only at tt and in the 20 mismatch samples of iip3_mismatch. The model bench
runs its two levels and the sinker-off record side by side. A clean-clone CI
then took 29.6 minutes (1775 s) with the levels in sequence and 25.9 minutes
(1555 s) with them side by side (revision 2ab9e8a), of which the rows took
1317 s and the faults 150 s.

Two-tone floor at the 8 ps step
-------------------------------

Once the sinker was cascoded, the IM3 at D fell to 90 dB or more under the
tones, and the two-tone records at a fixed 8 ps step with reltol 1e-5 showed
their limit. The empty bins 5 MHz either side of the tones, where no product
of any order falls, sat only about 107 dB under the tones. An IM3 product at
-35 dBm a tone came out at -118.7 and -114.6 dBV for the lower and upper
product, where a 2 ps run gave -115.6 and -115.4 dBV. A reltol of 1e-6 at 8 ps
was worse (-103 dBV), because the simulator then cut its steps unevenly and
linearize interpolated across them. A fixed 4 ps step with vntol 1e-8 and
abstol 1e-14 agrees with the 2 ps run within 0.1 dB and puts the empty bins
about 135 dB under the tones. With the sinker's bias on, the empty bins also
held the settling of the sinker's gate (Rb (Cc + Cgp), then about 65 ns), so
the tones now run 100 ns before the 200 ns record. Every transistor two-tone
uses these settings, reports its floor margin, and gives an intercept only
where the floor sits 20 dB or more under the IM3 and the slope holds. Runs:
one tt record of the cascoded schematic at 8, 4 and 2 ps, written for this
comparison.

VCP drop from the reference's current
-------------------------------------

The first cascode gate took its drop below VDD from a resistor carrying one
unit of the beta multiplier's current. That current runs close to weak
inversion, so the drop followed it from 0.21 V at ss_cold to 0.33 V at
ff_hot, and Mp's source-drain voltage spread from 0.21 to 0.34 V, under the
0.3 V that the sinker needs at ss_cold. The drop now carries the VGS/R leg's
current (about 8 uA through 41 um of 0.35 um res_high_po) and only 1 uA of
the reference's, through the replica diode. Mp then holds 0.35 to 0.41 V and
Mpc 0.53 to 0.64 V at the five corners (operating points of the schematic).

Sinker phase over the corners
-----------------------------

The cascode lifts the sinker's gain at D well above the clamped design's at
tt and ss_cold, but the rows of 3 dB at D at every corner and +8 dBm at D at
every corner are missed at ff_cold, and the IIP3 row also at ss_cold and
ss_hot. The split of the IM3 at D into M1's part (sinker's bias off) and the
sinker's part (on less off) gives the cause. The sinker's IM3 stays 50 to 58
degrees from anti-phase with M1's at ff_cold at any sinker current from 130 to
430 uA, against 1 to 24 degrees at tt, so no current cancels more than about
1.5 dB there. A capacitance on PX lags the sinker's current and brings
ff_cold into line (0.3 pF: 2 to 11 degrees at 130 to 190 uA), but the lag
falls as the current, and so the cascode's gm, rises, and ss_hot then needs
more than 430 uA where ff_cold needs less than about 230 uA. The sinker's
current would have to rise 1.9 times or more from ff_cold to ss_hot, and
every bias current tried (units of the reference at any length, of the
VGS/R leg, lvt or hvt devices) runs 0.8 to 1.0 times from ff_cold to ss_hot.
A current proportional to absolute temperature and a current trimmed once
per part were not tried. The attempts, with the gain on the IIP3 at D in dB
(transistor two-tone at -35 and -30 dBm a tone, slope within 3 +/- 0.3):

.. list-table::
   :header-rows: 1

   * - attempt
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - 1: cascode, bias device on four reference units (213 uA at tt), Rph
       15 ohm, 1:40 replica (extracted core)
     - 6.90
     - 5.00
     - 2.33
     - 4.03
     - 1.55
   * - 2: the same with 0.15 pF added on PX, ideal sinker current set per
       corner (schematic, best of five currents from 130 to 440 uA, one
       level of -30 dBm, no slope check)
     - 8.87
     - 8.95
     - 6.35
     - 8.10
     - 7.28
   * - 2, with one current ratio for every corner, as the bias block gives
       (read from the same sweep)
     - about 1.4 dB at the worse of ss_hot and ff_cold
     -
     -
     -
     -
   * - 3: final core, no Rph, 4.3 um replica, Lg 6.0 nH, four units
       (extracted core)
     - 5.72
     - 5.01
     - 2.35
     - 3.28
     - 1.95

The best current differs per corner in attempt 2 (about 265 uA at tt, 255 at
ss_cold, more than 440 at ss_hot, 290 at ff_hot and 130 at ff_cold), which no
bias of the kit follows. Attempt 1 met the rows at tt (6.90 dB, +11.21 dBm at
D) but its 1:40 replica put M1 at 8.34 mA at ff_hot, over the core's 8 mA
row, and Rph made 15% of the amplifier's own noise. In attempt 3 M1 carries
7% less, its own IIP3 at D falls by 0.65 dB at tt (+3.53 dBm with the
sinker's bias off), and the best of three to six units is four, 5.72 dB and
+9.24 dBm at tt. The rows at D stay in the configuration and in
signoff/pending with these figures. Runs: transistor two-tones of the study
decks on the extracted core and the schematic, with the sinker's bias on and
tied off.

The phase split of the final design, at 1.9, 2.14 and 2.4 GHz, shows which
part limits at each corner. The sinker's IM3 at D (bias on less bias off) is
given as its size against M1's (bias off) and its angle from anti-phase, the
mean of the lower and upper products, with the IIP3 gain at D from the same
pair of records at -30 dBm a tone (no slope check):

.. list-table::
   :header-rows: 1

   * - corner
     - 1.9 GHz
     - 2.14 GHz
     - 2.4 GHz
   * - tt
     - 0.69, 14 deg, 4.3 dB
     - 0.73, 5 deg, 5.5 dB
     - 0.73, 3 deg, 5.5 dB
   * - ss_cold
     - 0.78, 5 deg, 6.3 dB
     - 0.76, 14 deg, 4.9 dB
     - 0.72, 19 deg, 3.9 dB
   * - ss_hot
     - 0.53, 12 deg, 3.0 dB
     - 0.49, 21 deg, 2.3 dB
     - 0.44, 23 deg, 1.9 dB
   * - ff_hot
     - 0.55, 32 deg, 2.3 dB
     - 0.63, 24 deg, 3.1 dB
     - 0.66, 14 deg, 4.1 dB
   * - ff_cold
     - 0.64, 48 deg, 1.4 dB
     - 0.79, 40 deg, 2.0 dB
     - 0.91, 31 deg, 2.9 dB

At ss_hot the sinker's IM3 is too small, half of M1's at 2.14 GHz with its
phase 21 degrees off, so it needs more current, and at ff_cold its phase is 40
degrees off, so more current cannot help. Across the band the phase at the
ff corners improves toward 2.4 GHz and the size at ss_hot falls, so the band's
low edge is the weaker one at tt, ff_hot and ff_cold and the high edge at
ss_hot and ss_cold. Runs: the model bench's transistor two-tone deck and its
sinker-off twin, copied from the whole run of revision f657e2e with the tones
moved to 1.9 and 2.4 GHz, and that run's own records at 2.14 GHz.

Sinker wake after power-down
----------------------------

With 18 kohm of Rb the sinker's current reached 1% of its final value
1.035 us after PD fell at ss_cold (schematic), over the 1.0 us row. When G
rises by 0.93 V on a wake, Cc pushes the sinker's gate to 1.84 V, above VDD,
and it then returns through Rb. A power-down level of VSS on PG, with a
transmission gate opening Rb from IBP so that no current flows with PD high,
left the gate pushed to 1.09 V and settling in about 0.56 us, because the
gate's switches barely conduct at ss_cold near 0.78 V. Rb of 12 kohm brings
the sinker to 0.89 us and the core to 0.73 us at ss_cold (schematic) and
adds 0.014 dB of noise figure at tt, with no change in the two-tone at tt,
ss_cold, ss_hot or ff_hot.

M1 over its budget with the doubled cascode
-------------------------------------------

Doubling M2 raised X by about 0.1 V, and at l = 0.15 um M1's current with it.
The extracted core fed an ideal 210 uA then drew 8.34 mA at ff_hot against
the core's 8 mA row. A longer M2 (0.18 um) lowered X by 76 mV and the current
only to about 8.0 mA. The replica is now one 4.3 um finger against M1's 4 um
fingers, a ratio of about 1:37, which gives 6.50 to 7.81 mA over the corners
of the core's own configuration.

Noise figure and match of the cascoded core
-------------------------------------------

The cascoded core, drawn, gave a noise figure of 3.50 dB at tt and S11 of
-6.81 dB at ff_hot. A split of the output noise by device put Rph at 15% of
the amplifier's own noise, because in series with the sinker's gate it forms
a lossy shunt on G. The cascode's node already lags the sinker's current, so
Rph was removed: 3.25 dB at tt, but S11 at ff_hot fell to -6.37 dB with the
match centred near 2.35 GHz. Lg of 6.0 nH in place of 5.6 nH centres the
match again, for S11 of -7.20 dB at ff_hot and a noise figure of 3.39 dB at
tt (study decks on the extracted core).

Inner nets two levels down
--------------------------

The power bench first read Mp's drain as xdut.xcore.xsinker.px. signoff maps
an inner net of a drawn cell to its extracted name only where the deck
instantiates that cell itself, and benches instantiate meisink, so on the
extraction the vector was missing and the run gave no figure. PX and DX are
now nets of lna_core (ports of lna_sinker), whose extracted names equal the
schematic's, and the bench reads xdut.xcore.px and xdut.xcore.dx.

Designed capacitance on PX
--------------------------

The sinker's gain at D rested on PX's wiring. A two-tone at tt (-35 and -30
dBm a tone, 4 ps, the sinker's bias on and tied off at IBP) gave 4.13 dB on
the schematic of lna_core and 5.70 dB on its extraction, whose 63 fF of
wiring on PX lags the sinker's current. PX's capacitance is now a MIM of
lna_sinker (Cpx), drawn above the sinker's ring, and the IBP units went from
four to six. This is the fourth attempt on the rows at D.

A sweep with a kit MIM added from PX to VDD on the extraction of revision
2c51d0a (86 two-tone records, every IM3 slope from 2.99 to 3.11) gave the
sinker's gain at D, in dB, at the two limiting corners (ss_hot / ff_cold):

.. list-table::
   :header-rows: 1

   * - MIM added
     - four units
     - five units
     - six units
   * - 25 fF
     - 2.06 / 2.35
     -
     -
   * - 50 fF
     - 1.81 / 2.72
     - 2.56 / 1.85
     - 3.04 / 1.36
   * - 100 fF
     - 1.41 / 3.58
     - 2.09 / 2.41
     - 2.64 / 1.75
   * - 150 fF
     - 1.12 / 4.52
     -
     - 2.23 / 2.21
   * - 200 fF
     -
     -
     - 1.88 / 2.74

The capacitance helps ff_cold, which lacks lag, and costs ss_hot, which
lacks current, so the worst corner tops out near 2.2 dB with four, five or
six units. Six units keep tt highest (5.99 dB at 150 fF against about 5.3 dB
with five). Three drawn sizes with six units were run through the model bench
at every corner on the extracted core (gain at D in dB):

.. list-table::
   :header-rows: 1

   * - Cpx
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - 25.7 x 2.75 um, about 150 fF
     - 5.94
     - 4.14
     - 2.11
     - 3.13
     - 2.32
   * - 24.15 x 2.75 um, about 141 fF
     - 5.97
     - 4.32
     - 2.18
     - 3.05
     - 2.23
   * - 22.25 x 2.75 um, about 130 fF
     - 5.97
     - 4.56
     - 2.26
     - 2.96
     - 2.12

The middle size gives the best worst corner. Mpc's noise grows with the lag,
and with the output stage of revision 2c51d0a this size put the noise figure
at tt at 3.402 dB, over the 3.40 dB that keeps 0.1 dB under the stretch row.
The new output stage's gate divider, which has no series resistor, left
room for it (3.387 dB at tt), so the middle size was kept. The rows at D stay
short, on signoff/pending: the same capacitance and current cannot give
ss_hot its current and ff_cold its lag. On the schematic of lna_core at tt the
sinker's gain at D is 5.23 dB against 5.97 dB extracted (130 fF size, model
bench), 0.74 dB apart where the wiring alone had put them 1.57 dB apart.
These runs used the output stage of revision 2c51d0a. With the final output
stage, whose divider loads D differently, the whole run of revision 07604a9
gives 5.62, 4.88, 2.66, 2.61 and 1.91 dB at tt, ss_cold, ss_hot, ff_hot and
ff_cold: ff_cold, at 1.91 dB, is now the worst corner, under the 2.05 dB of
revision 1f82c32. The model bench at tt on the schematic of lna_core of
revision 7a587d0 (the same circuit) gives 4.66 dB (+8.03 dBm on, +3.36 dBm
off), 0.96 dB under the extraction's 5.62 dB (+9.08 and +3.46 dBm): the
drawing's wiring on PX and X still adds lag that the schematic does not hold,
and the two agree within 1 dB only narrowly.

Model compression from the sink current
---------------------------------------

The model clipped the core at its bias current and the output stage at the
sink current times (rout + 50 ohm), as a class-A stage would. The push-pull
stage has no such limit, and at tt its P1dB lay above -11 dBm where the model
gave about -13 dBm. A tone stepped through the whole circuit at 2.14 GHz now
gives the transistors' P1dB at every corner, and the model's output clip is
fitted to it. Three forms fell short on the way:

- With the core's clip kept, the model compressed at -14.2 dBm with no clip
  at the output (card of ff_cold), because the core's peak current reaches
  its bias near -15 dBm. At -8 dBm the transistors' drain compresses by only
  0.48 dB of the 1.89 dB at RFOUT (tt), so the core's clip was removed.
- A clip of sixteenth order matched P1dB but fell 0.32 dB at -12 dBm against
  the transistors' 0.42 dB, and 2.28 against 1.88 dB at -8 dBm. A fourth-order
  clip fell 0.52 and 1.70 dB there. The eighth-order clip falls 0.41 and
  2.03 dB, and at -25 dBm a tone its own IM3 lies about 40 dB under the fitted
  cubics'.
- Levels 2 dB apart placed P1dB 0.11 dB low on a cubic curve by linear
  interpolation, so the transistor levels are 1.5 dB apart.

The fitted model's P1dB at 2.14 GHz was within 0.05 dB of the transistors' at
tt, ss_hot and ff_cold (model bench on the extracted core, the output stage of
revision 2c51d0a), with the IIP3 agreement moved by 0.002 dB at most.

Output stage short of +6 dBm at the hot corners
-----------------------------------------------

The stage bench drives the output stage alone from D's impedance at D's DC
level and level. The push-pull stage of revision 2c51d0a gave +5.62 dBm at
tt, +6.25 at ss_cold, +4.16 at ss_hot, +4.53 at ff_hot and +6.12 at ff_cold,
referred to RFIN, against +6 dBm at every corner. The attempts below are
study copies driven as the bench drives the stage, one record at -30 dBm a
tone, with no slope check, unless the stage bench is named.

- A balance that follows the corners. An ideal drain resistor from 14 to
  40 ohm gave at best +5.66 dBm at tt (27 ohm), +6.31 at ss_cold (33),
  +4.22 at ss_hot (33), +4.75 at ff_hot (18) and +6.36 at ff_cold (18), only
  0.06 to 0.23 dB over the poly resistor, whose value already moves with the
  resistor corner. A drain load or sink bias that tracks the corners cannot
  close the hot corners, so none was built.
- A cascoded follower. An ideal bootstrap of the follower's drain gained
  2.5 dB at tt and 1.4 dB at ss_hot, so the drain-source modulation is a main
  source of the stage's IM3. Real cascodes lost 1.3 to 3 dB (lvt, the gate
  tied to or AC-coupled from the follower's gate), because the follower was
  left 0.17 to 0.27 V, and a native 3.3 V device lost 10 dB or more.
- Single changes: 0.3 to 1.2 pF on the drain node, 10 or 25 ohm in series
  with the sink's gate, an ideal body tie, an ideal sink cascode, a 0.3 um
  sink, a regular-Vt follower and a 0.25 um follower each lost 0.1 to 2 dB or
  changed nothing.
- A capacitive divider at the follower's gate (1.2 pF series and 0.29 pF
  shunt, Ld 7.2 nH) on the stage of revision 2c51d0a, which lowers S21 by
  2.7 dB and the stage's IM3 referred to RFIN by as much. Removing the 33 ohm
  gate resistor took 0.03 dB off the noise figure at tt. The stage bench gave
  +6.36 dBm at ss_hot and +6.28 at ff_hot, and the whole run of revision
  75b3b0e gave +7.76 at tt, +8.42 at ss_cold, +6.33 at ss_hot, +6.18 at
  ff_hot and +8.06 at ff_cold. The IIP3 at RFOUT then reached +5.22 dBm at tt
  but +2.99 dBm at its worst corner, under the +3 dBm row.

The stage now has a 0.65 pF divider from D into the follower's own gate
capacitance, no series gate resistor, a 1:48 sink and a 24 ohm drain load,
which gave +7.57 dBm at ss_hot and +9.12 at ff_hot with a 0.18 um follower.
That follower lowers its gm and put the noise figure at tt at 3.413 dB with
the designed capacitance on PX, so the follower is 330 x 0.165 um: +7.67 dBm
at ss_hot and +7.62 at ff_hot (stage bench) at 3.387 dB. The supply power at
tt rises by about 3 mW.

Rows at RFOUT
-------------

With the final output stage the whole run of revision 07604a9 gives an IIP3
at RFOUT of +5.87 dBm at tt, against the +6 dBm row, and a sinker's gain at
RFOUT of 1.42 dB at ff_hot, 1.78 dB at ff_cold and 1.88 dB at ss_hot, against
the 2 dB row. The core's IM3 at D and the stage's add nearly in phase, so the
intercepts combine as 1/P = 1/P_D + 1/P_stage and the sinker's gain at RFOUT
stays under its gain at D. At ff_cold the gain at D is 1.91 dB, so no output
stage can give 2 dB at RFOUT. At ff_hot (+7.88 dBm at D with the sinker, +5.27
dBm without) 2 dB needs the stage at about +11.8 dBm, about 4 dB over its own
figure there, and the one lever that paid, less gain ahead of the stage,
would take S21 at ff_hot from 12.46 dB to under its 10 dB row. At tt the
+6 dBm row needs the stage near +10 dBm beside +9.08 dBm at D; the same lever
lowers S21 freely there but adds the stage's noise, and the noise figure at
tt is 3.387 dB against the 3.40 dB that keeps 0.1 dB under the stretch row.
The attempts are the three stages of "Output stage short of +6 dBm at the hot
corners": the push-pull stage of revision 2c51d0a (+3.91 dBm at tt, CI run of
revision 1f82c32), the 1.2 pF divider with a 0.15 um follower (+5.22 dBm at
tt, +2.99 at ss_hot, whole run of revision 75b3b0e) and the final stage.
