meisink
=======

Low-noise amplifier, 1.9 to 2.4 GHz, SKY130, with a folded PMOS IMD sinker
--------------------------------------------------------------------------

meisink is an inductively degenerated cascode low-noise amplifier for a
multistandard receiver that duty-cycles its front end. Its gain is flat within
0.67 dB from 1.9 to 2.4 GHz, a power-down pin collapses its bias, and it
wakes within 0.64 us, its sinker within 0.79 us. A PMOS IMD sinker,
AC-coupled to the input device's gate and folded through its own cascode into
the cascode node, cancels part of the input device's third-order current. The
output is a push-pull source follower that drives a 50 ohm test load in
parallel with 150 fF of mixer gate capacitance.

The macro is a drawn core (lna_core: the cascode, the sinker with its cascode
and the bias mirror) with the gate, source and drain inductors as lumped
models of Q 10 outside it, the bias block and the output stage. Every figure
in this datasheet comes from the whole sign-off run of revision 07604a9
(``make check`` in the working tree: ``signoff run`` on signoff/lna_core.toml
and signoff/meisink.toml), whose tables are left in
build/signoff/meisink/spec/, unless another source is named.

Block diagram
-------------

::

   RFIN -- Cin -- Lg --+-- G -------------------+                          VDD
                       |                        |                           |
               R1 to the replica          Cc -- PG -- Mp (sinker)         Ld || Rdeq
                       |                              +-- PX -- Cpx         |
                       |                        VCP - Mpc (its cascode)     |
                       |                              |                     |
                      M1 ------------ X --------------+---- M2 ------------ D -- 0.65 pF -- follower -- Cout -- RFOUT
                       |                                                                       |
                      Ls                                                       drain resistor -> 3 pF -> sink

   lna_bias: beta-multiplier reference with start-up, VGS/R leg for the output
   stage, six IBP units for the sinker, the VCP replica, PD inverter,
   power-down switches

Mp is biased where its third-order transconductance has the opposite sign to
M1's, so its IM3 current cancels part of M1's at X. Its cascode Mpc holds Mp's
drain still against the swing on X, which would otherwise undo about half of
Mp's third-order current through its gate-drain terms. The pole of PX, the
node between them, with Cpx (about 140 fF) and Mpc's gm gives the sinker's
current the lag that its cancellation needs, so no series resistor sits in
the sinker's gate. Mpc's gate sits on
VCP, which a replica in lna_bias holds one drop below VDD less the
source-gate voltage of a diode at Mpc's current density; the drop comes from
the VGS/R leg's current, so Mp keeps 0.35 to 0.41 V across it at every
corner. The bias device Md shares Mp's common centroid and has its own cascode
on VCP, so its drain copies Mp's. The follower's gate takes about three
quarters of D through a 0.65 pF divider with no series resistor, which lowers
the stage's IM3 referred to RFIN by as much as the gain it gives up. The
follower's 24 ohm drain resistor drives the 1:48 current sink through 3 pF in
antiphase, so the output stage works push-pull.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - type
     - function
   * - RFIN
     - RF input
     - 50 ohm input, AC-coupled inside through a 4 pF MIM capacitor
   * - RFOUT
     - RF output
     - AC-coupled through 10 pF, for 50 ohm in parallel with 150 fF
   * - PD
     - digital input
     - power-down, active high, driven from VSS to VDD; not yet a 1.8 V CMOS
       logic input (signoff/pending, lna_input)
   * - VDD
     - supply
     - 1.7 to 1.9 V
   * - VSS
     - ground
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - minimum
     - typical
     - maximum
   * - supply VDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - source impedance
     -
     - 50 ohm
     -
   * - load
     -
     - 50 ohm in parallel with 150 fF
     -

The five corners of every run are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.7 V, -40 C and 85 C, resistors and MIM capacitors high) and ff_hot and
ff_cold (1.9 V, 85 C and -40 C, resistors and MIM capacitors low).

Electrical characteristics
--------------------------

Minimum and maximum are the extremes over the five corners and typical is tt.
Band figures are the worst point from 1.9 to 2.4 GHz. The source column says
where a figure comes from: the extracted core is lna_core from its layout
(Magic, capacitance only) with lna_bias and lna_buffer from their schematics
with junction areas and estimated wire loads. The model is the Verilog-A
model fitted at that corner.

.. list-table::
   :header-rows: 1
   :widths: 22 28 8 8 8 6 20

   * - parameter
     - condition
     - min
     - typ
     - max
     - unit
     - source
   * - gain S21
     - lowest in band
     - 12.46
     - 13.06
     - 13.21
     - dB
     - extracted core
   * - gain window
     - highest less lowest S21 in band
     - 0.61
     - 0.64
     - 0.66
     - dB
     - extracted core
   * - input return loss S11
     - highest in band
     - -9.06
     - -8.27
     - -7.21
     - dB
     - extracted core
   * - noise figure
     - highest in band, source at 290 K
     - 2.41
     - 3.39
     - 4.43
     - dB
     - extracted core
   * - IIP3
     - two tones 5 MHz apart, lowest in band
     - 2.72
     - 4.88
     - 4.88
     - dBm
     - model
   * - IIP3 at 2.14 GHz
     - two tones 5 MHz either side, at RFOUT
     - 3.41
     - 5.87
     - 5.87
     - dBm
     - extracted core
   * - IIP3 of the core at 2.14 GHz
     - the same, read at the drain D
     - 4.40
     - 9.08
     - 9.08
     - dBm
     - extracted core
   * - IIP3 of the output stage alone
     - driven from D's impedance and level, referred to RFIN
     - 7.62
     - 9.00
     - 9.59
     - dBm
     - schematic (lna_buffer)
   * - input 1 dB compression at 2.14 GHz
     - a tone stepped through the whole circuit
     - -9.16
     - -8.48
     - -8.48
     - dBm
     - extracted core
   * - input 1 dB compression
     - lowest in band
     - -9.94
     - -9.40
     - -9.40
     - dBm
     - model
   * - gain of a tone after a supply ramp
     - 2.14 GHz, 1 us ramp
     - 12.96
     - 13.57
     - 13.73
     - dB
     - extracted core
   * - supply current
     - PD low
     - 12.9
     - 17.0
     - 22.7
     - mA
     - extracted core
   * - supply power
     - PD low, tt only
     -
     - 30.53
     -
     - mW
     - extracted core
   * - core drain current
     - PD low, I(Ld)
     - 4.92
     - 7.24
     - 10.33
     - mA
     - extracted core
   * - output stage current
     - after a power-down and wake-up
     - 7.34
     - 8.86
     - 11.25
     - mA
     - extracted core
   * - sinker current
     - PD low, I(Ls) - I(Ld)
     - 213
     - 315
     - 469
     - uA
     - extracted core
   * - source-drain voltage of Mp
     - PD low, from node voltages
     - 0.334
     - 0.353
     - 0.379
     - V
     - extracted core
   * - source-drain voltage of Mpc
     - PD low, from node voltages
     - 0.565
     - 0.606
     - 0.648
     - V
     - extracted core
   * - supply current, powered down
     - PD at VDD, mean of the last 1 us
     - 0.054
     - 0.079
     - 0.890
     - uA
     - extracted core
   * - wake-up time
     - PD falling to the core current within 1%
     - 0.349
     - 0.464
     - 0.635
     - us
     - extracted core
   * - sinker wake-up time
     - PD falling to the sinker current within 1%
     - 0.512
     - 0.638
     - 0.785
     - us
     - extracted core
   * - reference current after a supply ramp
     - 1 us and 100 us ramps
     - 17.3
     - 23.9
     - 32.3
     - uA
     - schematic (lna_bias)
   * - Rollett K
     - lowest from 0.1 to 10 GHz
     - 114
     - 131
     - 147
     -
     - extracted core
   * - abs(Delta)
     - highest from 0.1 to 10 GHz
     - 0.955
     - 0.962
     - 0.968
     -
     - extracted core

Plots
-----

.. image:: s21.png
.. image:: s11.png
.. image:: nf.png
.. image:: iip3.png
.. image:: p1db.png
.. image:: compression.png

The model's IIP3 and input compression point across the band come from the
model fitted at each corner. At 2.14 GHz the transistor IIP3 lies within
0.29 dB of the model's and the transistors' P1dB within 0.14 dB of the
model's at every corner. The compression plot gives the transistors' gain at
2.14 GHz against input level, from the tone stepped through the whole circuit
in the model bench.

Sinker
------

The sinker's effect is the IIP3 with its bias on, less the IIP3 with its bias
tied off, from the transistor two-tone 5 MHz either side of 2.14 GHz in the
model bench (extracted core). Each intercept comes from the pair of levels
-30 and -25 dBm a tone, where the IM3 slope held 3 +/- 0.3 at every corner,
and every record's numerical floor sits at least 20 dB under its IM3. The
output stage alone is the stage bench's figure, referred to RFIN by the gain
from RFIN to D. The currents come from the power bench.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3 at D, on
     - at D, off
     - gain at D
     - IIP3 at RFOUT, on
     - at RFOUT, off
     - gain at RFOUT
     - output stage alone
     - sinker current
     - core current
   * - tt
     - +9.08 dBm
     - +3.46 dBm
     - 5.62 dB
     - +5.87 dBm
     - +2.32 dBm
     - 3.55 dB
     - +9.00 dBm
     - 315 uA
     - 7.24 mA
   * - ss_cold
     - +6.35
     - +1.47
     - 4.88
     - +4.92
     - +0.78
     - 4.14
     - +9.59
     - 213
     - 4.92
   * - ss_hot
     - +5.89
     - +3.23
     - 2.66
     - +3.66
     - +1.78
     - 1.88
     - +7.67
     - 303
     - 6.89
   * - ff_hot
     - +7.88
     - +5.27
     - 2.61
     - +4.74
     - +3.31
     - 1.42
     - +7.62
     - 469
     - 10.33
   * - ff_cold
     - +4.40
     - +2.49
     - 1.91
     - +3.41
     - +1.63
     - 1.78
     - +9.18
     - 321
     - 7.01

The output stage's own intercept is 1.6 dB or more over the core's at D at
ss_cold, ss_hot and ff_cold, and its gate divider lifted the sinker's gain at
RFOUT at tt from 2.55 to 3.55 dB against the stage of revision 2c51d0a (CI
run of revision 1f82c32). The project's own rows on the IIP3 at D (+11 dBm at
tt, +8 dBm at every corner) and on the sinker's gain at D (6 dB at tt, 3 dB
at every corner) are missed after four recorded attempts, the last a drawn
capacitance on PX (design failures, "Sinker phase over the corners" and
"Designed capacitance on PX"); they stay listed in signoff/pending. ff_cold
lacks the lag that Cpx gives and ss_hot the current, and one capacitance and
one bias serve both only in part. At RFOUT the IIP3 misses +6 dBm at tt by
0.13 dB and the sinker's gain misses 2 dB at ff_hot, ff_cold and ss_hot,
because the core's IM3 and the stage's add nearly in phase, so the gain at
RFOUT stays under the gain at D (design failures, "Rows at RFOUT").

Mp keeps 0.334 to 0.379 V and Mpc 0.565 to 0.648 V across it over the
corners, from node voltages outside the devices; the bias device keeps 0.332
to 0.338 V, and its cascode 0.23 V at ff_hot, the least, to 0.62 V at
ss_cold.

Power-down and wake-up
----------------------

With PD at VDD the reference, the mirrors and the output stage's bias are
switched off and the supply carries leakage only (0.079 uA at tt,
0.89 uA at most, at ff_hot). A high level below VDD raises this current, past
the 10 uA row at ff_hot. When PD falls, the start-up circuit kicks the
reference and the core's drain current settles within 1% of its final value
in 0.464 us at tt and 0.635 us at most, at ss_cold. The sinker's current,
read as I(Ls) - I(Ld), settles within 1% in 0.638 us at tt and 0.785 us at
most, at ss_cold, because its gate, pushed above VDD by G's rise through Cc,
returns through Rb. The output stage returns to its current too (at least
7.3 mA after a power-down and wake-up).

.. image:: wake.png

The reference starts from a supply ramp of 1 us or 100 us with every node at
zero, and carries at least 17.3 uA afterwards (lna_bias schematic).

.. image:: startup.png

Mismatch
--------

Twenty mismatch samples with fixed seeds at tt give:

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - mean
     - highest
     - sigma
     - source
   * - gain S21, lowest in band
     - 12.65 dB
     - 13.08 dB
     - 13.37 dB
     - 0.16 dB
     - extracted core
   * - supply power
     - 29.01 mW
     - 30.58 mW
     - 32.36 mW
     - 0.95 mW
     - extracted core
   * - core drain current
     - 6.63 mA
     - 7.16 mA
     - 7.49 mA
     - 0.26 mA
     - extracted core
   * - sinker current
     - 290 uA
     - 313 uA
     - 333 uA
     - 12.3 uA
     - extracted core
   * - IIP3 at RFOUT, 2.14 GHz
     - +4.89 dBm
     - +5.75 dBm
     - +6.22 dBm
     - 0.39 dB
     - extracted core

Every sample holds S21 of at least 10 dB, supply power of at most 34 mW and
an IIP3 of at least 0 dBm.

Stability
---------

Rollett K and \|Delta\| from 0.1 to 10 GHz on the extracted core, with 50 ohm
ports and the 150 fF load on RFOUT: K is at least 114 and \|Delta\| at most
0.968 over the five corners, so the amplifier is unconditionally stable.

Layout
------

lna_core covers 11308 um2 and its wiring adds 1142 fF (signoff/lna_core.toml).
M1 is split into two halves about its replica with dummies. Mp, its cascode
Mpc and the bias device Md share one diffusion as a second common centroid,
each pair of Mpc fingers between the two drains of an Mp unit, and Md's
cascode Mdc sits beside the row. Cpx sits above the sinker's ring and is
reached from two PX stripes on metal 4. The
drawing passes DRC in KLayout and Magic and matches its schematic in netgen.
The inductors, Cin, the bias block and the output stage are not drawn.

.. image:: lna_core_layout.png

Behavioural model
-----------------

model/meisink.va is a Verilog-A model with the pins of the macro (RFIN,
RFOUT, PD, VDD, VSS), compiled with OpenVAF. Its parameters are model
parameters, so one compiled model serves every corner with a card of that
corner.

.. list-table::
   :header-rows: 1

   * - part
     - equation
     - parameters
   * - input
     - series R, L and C from RFIN to ground, with a noise voltage in series;
       the control voltage v is the voltage across C
     - rin, lin, cin, en2
   * - core
     - i = gm (v + c3 w^3) into a parallel tank rd, ld, cd, with a noise
       current; w is v through the all-pass (1 - s tc3) / (1 + s tc3)
     - gm, c3, tc3, rd, ld, cd, in2
   * - output stage
     - af (vd + b3 wd^3) behind rout and cout, wd being vd through its own
       all-pass
     - af, b3, tb3, rout, cout
   * - clip
     - x / (1 + (x/vclip)^8)^(1/8) on the output stage's drive; the core is
       not clipped
     - vclip
   * - supply
     - I(VDD) = ipd + e (ion - ipd)
     - ion, ipd
   * - wake-up
     - e is a smooth step of V(PD) at half of VDD through two first-order
       stages of time constant tau; it scales the core, the output stage,
       the noise and the supply current
     - tau

The model bench fits the parameters at each corner from transistor runs made
in the same run (benches/model/, meisink/README.md): the input network from
the input impedance, the core and tank from the drain voltage, the output
stage from the output impedance and the drain-to-output transfer, the core's
cubic from the IM3 products at D of a two-tone of the whole amplifier, the
output stage's cubic from a two-tone of lna_buffer alone, the noise from the
noise figure, tau from the wake-up time, and vclip so that the model's P1dB
at 2.14 GHz equals the transistors', from a tone stepped through the whole
circuit in 1.5 dB steps until its gain has fallen by 1 dB. It then sweeps the
model and compares it with the transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3 in band, lowest
     - IIP3 at 2.14 GHz
     - transistors at 2.14 GHz
     - difference
     - P1dB at 2.14 GHz
     - transistors' P1dB
     - P1dB in band, lowest
     - S11, gain and NF differences
     - wake-up, model
   * - tt
     - +4.88 dBm
     - +5.58 dBm
     - +5.87 dBm
     - 0.29 dB
     - -8.59 dBm
     - -8.48 dBm
     - -9.4 dBm
     - 0.03, 0.87, 0.05 dB
     - 0.464 us
   * - ss_cold
     - +3.94
     - +4.68
     - +4.92
     - 0.24
     - -8.87
     - -8.73
     - -9.6
     - 0.06, 0.97, 0.04
     - 0.635
   * - ss_hot
     - +2.77
     - +3.52
     - +3.66
     - 0.14
     - -8.93
     - -8.79
     - -9.6
     - 0.08, 0.99, 0.05
     - 0.573
   * - ff_hot
     - +3.91
     - +4.54
     - +4.73
     - 0.20
     - -8.80
     - -8.67
     - -9.5
     - 0.03, 0.80, 0.05
     - 0.349
   * - ff_cold
     - +2.72
     - +3.31
     - +3.41
     - 0.10
     - -9.28
     - -9.16
     - -9.9
     - 0.12, 0.81, 0.04
     - 0.372

The differences are the largest in band between model and transistors, in dB
of S11, gain to RFOUT and noise figure. The model's wake-up time equals the
transistors' by construction. The model's IIP3 is lowest at 1.9 GHz at every
corner and is 0.10 to 0.29 dB under the transistors' at 2.14 GHz. Its P1dB
at 2.14 GHz lies 0.11 to 0.14 dB under the transistors', to which its clip
is fitted.

Limits of the model:

- The cubics are fitted at 2.14 GHz. Across the band their phases follow the
  all-pass and the tank, not the transistors, and the model's gain differs
  from the transistors' by up to 0.99 dB at the band edges.
- The compression is fitted at 2.14 GHz only; elsewhere in the band the
  model's P1dB follows its own gain. Far above P1dB only the output clip
  bounds RFOUT, and the model's drain voltage has no bound.
- The wake-up envelope has the transistors' 1% settling time but not their
  waveform, and power-down entry uses the same time constant.
- The supply current does not follow the supply voltage within a corner.
- Out of band, the input, tank and output networks are single resonators.

Views
-----

``make views`` collects from a whole sign-off run (build/signoff/meisink by
default) into build/views/: Touchstone files of the transistor S-parameters at
every corner (written with scikit-rf), the extracted lna_core netlist, its
GDS, the compiled model, a model card for every corner, and example.sp, a
testbench that drives the model with an AC source and a two-tone as a user's
deck would. ``make plots`` draws the plots of this datasheet from the same
run. Nothing in build/ is committed.
