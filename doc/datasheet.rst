meisink
=======

Low-noise amplifier, 1.9 to 2.4 GHz, SKY130, with a folded PMOS IMD sinker
--------------------------------------------------------------------------

meisink is an inductively degenerated cascode low-noise amplifier for a
multistandard receiver that duty-cycles its front end. Its gain is flat within
0.56 dB from 1.9 to 2.4 GHz, a power-down pin collapses its bias, and it
wakes within 0.75 us. A PMOS IMD sinker, AC-coupled to the input device's
gate and folded into the cascode node, cancels part of the input device's
third-order current. The output is a push-pull source follower that drives a
50 ohm test load in parallel with 150 fF of mixer gate capacitance.

The macro is a drawn core (lna_core: the cascode, the sinker and the bias
mirror) with the gate, source and drain inductors as lumped models of Q 10
outside it, the bias block and the output stage. Every figure in this
datasheet comes from the CI run of revision 2ab9e8a (``signoff run
signoff/meisink.toml`` in ``make check`` on a clean clone), whose tables are
left in build/signoff/meisink/spec/, unless another source is named.

Block diagram
-------------

::

   RFIN -- Cin -- Lg --+-- G ----------------+                       VDD
                       |                     |                        |
               R1 to the replica      Cc -- Rph -- Mp (sinker)      Ld || Rdeq
                       |                           |                  |
                      M1 ------------ X ---------- M2 -------------- D -- follower -- Cout -- RFOUT
                       |                                                    |
                      Ls                                    drain resistor -> 3 pF -> sink

   lna_bias: beta-multiplier reference with start-up, VGS/R leg for the output
   stage, sinker bias clamp, PD inverter, power-down switches

Mp is biased where its third-order transconductance has the opposite sign to
M1's, so its IM3 current cancels part of M1's at X. Its bias device shares
Mp's common centroid, and a clamp holds that device's drain one NMOS
gate-source voltage below VDD, as X is, so the sinker's current follows the
core's over the corners. The follower's drain resistor drives the current sink
through 3 pF in antiphase, so the output stage works push-pull.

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
     - power-down, active high, 1.8 V CMOS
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
     - 14.46
     - 14.87
     - 15.39
     - dB
     - extracted core
   * - gain window
     - highest less lowest S21 in band
     - 0.53
     - 0.55
     - 0.56
     - dB
     - extracted core
   * - input return loss S11
     - highest in band
     - -8.87
     - -8.06
     - -6.99
     - dB
     - extracted core
   * - noise figure
     - highest in band, source at 290 K
     - 2.40
     - 3.36
     - 4.37
     - dB
     - extracted core
   * - IIP3
     - two tones 5 MHz apart, lowest in band
     - 1.37
     - 2.57
     - 2.86
     - dBm
     - model
   * - IIP3 at 2.14 GHz
     - two tones 5 MHz either side, at RFOUT
     - 2.34
     - 3.40
     - 3.69
     - dBm
     - extracted core
   * - IIP3 of the core at 2.14 GHz
     - the same, read at the drain D
     - 5.10
     - 6.48
     - 8.04
     - dBm
     - extracted core
   * - input 1 dB compression
     - lowest in band
     - -15.15
     - -13.63
     - -11.37
     - dBm
     - model
   * - gain of a tone after a supply ramp
     - 2.14 GHz, 1 us ramp
     - 14.89
     - 15.31
     - 15.83
     - dB
     - extracted core
   * - supply current
     - PD low
     - 11.8
     - 15.3
     - 20.5
     - mA
     - extracted core
   * - supply power
     - PD low, tt only
     -
     - 27.62
     -
     - mW
     - extracted core
   * - core drain current
     - PD low
     - 5.22
     - 7.53
     - 10.45
     - mA
     - extracted core
   * - output stage current
     - after a power-down and wake-up
     - 5.62
     - 6.96
     - 9.62
     - mA
     - extracted core
   * - sinker current
     - PD low
     - 204
     - 322
     - 529
     - uA
     - extracted core
   * - supply current, powered down
     - PD high, mean of the last 1 us
     - 0.056
     - 0.081
     - 0.839
     - uA
     - extracted core
   * - wake-up time
     - PD falling to the core current within 1%
     - 0.381
     - 0.536
     - 0.750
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
     - 55.1
     - 66.8
     - 75.0
     -
     - extracted core
   * - abs(Delta)
     - highest from 0.1 to 10 GHz
     - 0.961
     - 0.969
     - 0.974
     -
     - extracted core

Plots
-----

.. image:: s21.png
.. image:: s11.png
.. image:: nf.png
.. image:: iip3.png
.. image:: p1db.png

The model's IIP3 and input compression point across the band come from the
model fitted at each corner, and the transistor IIP3 at 2.14 GHz lies within
0.30 dB of the model's at every corner.

Sinker
------

The sinker's effect is the IIP3 with its bias on, less the IIP3 with its bias
tied off, from the transistor two-tone 5 MHz either side of 2.14 GHz at
-30 dBm a tone (extracted core).

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3 at D, on
     - at D, off
     - gain at D
     - IIP3 at RFOUT, on
     - at RFOUT, off
     - gain at RFOUT
     - sinker current
   * - tt
     - +6.48 dBm
     - +4.36 dBm
     - 2.13 dB
     - +3.40 dBm
     - +2.29 dBm
     - 1.11 dB
     - 322 uA
   * - ss_cold
     - +5.10
     - +2.13
     - 2.97
     - +2.87
     - +0.88
     - 1.99
     - 204
   * - ss_hot
     - +5.79
     - +3.80
     - 1.99
     - +2.34
     - +1.43
     - 0.91
     - 300
   * - ff_hot
     - +8.04
     - +6.48
     - 1.57
     - +3.44
     - +3.09
     - 0.35
     - 529
   * - ff_cold
     - +5.93
     - +4.61
     - 1.31
     - +3.69
     - +2.70
     - 0.99
     - 355

The sinker moves the IIP3 at D by 1.3 to 3.0 dB and at RFOUT by 0.35 to
2.0 dB, most at ss_cold. The project's own targets for these gains (3 dB at D and 2 dB at RFOUT at
every corner) were missed after three recorded designs of the sinker's bias
and are printed as unmet stretch rows in every run.

Power-down and wake-up
----------------------

With PD high the reference, the mirrors and the output stage's bias are
switched off and the supply carries leakage only (0.081 uA at tt,
0.84 uA at most, at ff_hot). When PD falls, the start-up circuit kicks the
reference and the core's drain current settles within 1% of its final value
in 0.536 us at tt and 0.75 us at most, at ss_cold. The output stage
returns to its current too (at least 5.6 mA after a power-down and
wake-up).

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
     - 14.65 dB
     - 14.85 dB
     - 15.05 dB
     - 0.12 dB
     - extracted core
   * - supply power
     - 25.77 mW
     - 27.32 mW
     - 29.07 mW
     - 0.86 mW
     - extracted core
   * - core drain current
     - 6.85 mA
     - 7.40 mA
     - 8.18 mA
     - 0.37 mA
     - extracted core
   * - sinker current
     - 303 uA
     - 322 uA
     - 345 uA
     - 12 uA
     - extracted core
   * - IIP3 at RFOUT, 2.14 GHz
     - +2.78 dBm
     - +3.30 dBm
     - +3.91 dBm
     - 0.28 dB
     - extracted core

Every sample holds S21 of at least 10 dB, supply power of at most 34 mW and
an IIP3 of at least 0 dBm.

Stability
---------

Rollett K and \|Delta\| from 0.1 to 10 GHz on the extracted core, with 50 ohm
ports and the 150 fF load on RFOUT: K is at least 55.1 and \|Delta\| at most
0.974 over the five corners, so the amplifier is unconditionally stable.

Layout
------

lna_core covers 11943 um2 (signoff/lna_core.toml). M1 is split into two
halves about its 1:40 replica with dummies, and Mp and its bias device form a
second common centroid. The drawing passes DRC in KLayout and Magic and
matches its schematic in netgen. The inductors, Cin, the bias block and the
output stage are not drawn.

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
   * - clips
     - x / (1 + (x/L)^16)^(1/16), at icore on the core current and vclip on
       the output stage
     - icore, vclip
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
noise figure, and tau from the wake-up time. It then sweeps the model and
compares it with the transistors.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3 in band, lowest
     - IIP3 at 2.14 GHz
     - transistors at 2.14 GHz
     - difference
     - P1dB in band, lowest
     - S11, gain and NF differences
     - wake-up, model
   * - tt
     - +2.57 dBm
     - +3.17 dBm
     - +3.40 dBm
     - 0.24 dB
     - -13.6 dBm
     - 0.10, 0.76, 0.05 dB
     - 0.536 us
   * - ss_cold
     - +1.90
     - +2.60
     - +2.87
     - 0.27
     - -15.2
     - 0.11, 0.85, 0.04
     - 0.749
   * - ss_hot
     - +1.37
     - +2.04
     - +2.34
     - 0.30
     - -15.0
     - 0.14, 0.89, 0.05
     - 0.728
   * - ff_hot
     - +2.65
     - +3.18
     - +3.44
     - 0.25
     - -11.4
     - 0.04, 0.66, 0.05
     - 0.381
   * - ff_cold
     - +2.86
     - +3.44
     - +3.69
     - 0.25
     - -13.1
     - 0.08, 0.65, 0.04
     - 0.416

The differences are the largest in band between model and transistors, in dB
of S11, gain to RFOUT and noise figure. The model's wake-up time equals the
transistors' by construction. The model's IIP3 is lowest at 1.9 GHz at every
corner and is 0.24 to 0.30 dB under the transistors' at 2.14 GHz.

Limits of the model:

- The cubics are fitted at 2.14 GHz. Across the band their phases follow the
  all-pass and the tank, not the transistors, and the model's gain differs
  from the transistors' by up to 0.9 dB at the band edges.
- The input 1 dB compression point comes from the model alone. Its clips are
  set from the core's bias current and the output stage's sink current, and
  no transistor compression run was compared with it.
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
