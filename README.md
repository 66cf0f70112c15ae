# meisink

meisink is a SKY130 hard macro: an inductively degenerated cascode low-noise
amplifier for 1.9 to 2.4 GHz, with a folded PMOS IMD sinker and a power-down
pin with a defined wake-up. It runs from one supply of 1.7 to 1.9 V over -40 to
85 C, takes a 50 ohm RF input through an on-chip MIM capacitor, and drives a
50 ohm test load in parallel with 150 fF of mixer gate capacitance.

```
 RFIN -- Cin -- Lg --+-- G -------------------+                          VDD
                     |                        |                           |
             R1 to the replica          Cc -- PG -- Mp (sinker)         Ld || Rdeq
                     |                              +-- PX -- Cpx         |
                     |                        VCP - Mpc (its cascode)     |
                     |                              |                     |
                    M1 ------------ X --------------+---- M2 ------------ D -- divider -- push-pull follower -- Cout -- RFOUT
                     |
                    Ls      lna_bias: beta multiplier, VGS/R leg, IBP units, VCP replica, PD inverter
```

The sinker Mp is a PMOS whose gate is AC-coupled to the input device's gate
through Cc and whose drain current is folded into the cascode node X through
its own PMOS cascode Mpc. Its first-order current adds to that of M1, and it
is biased where its third-order term has the opposite sign to M1's, so the two
partly cancel. Mpc holds Mp's drain still against the swing on X, which would
otherwise cancel half of Mp's third-order current through its gate-drain
terms. Mpc's gate sits on VCP, which a replica in lna_bias holds one drop of
about 0.4 V below VDD less the source-gate voltage of a diode at Mpc's current
density, so Mp keeps at least 0.3 V across it at every corner. Mp's bias
device shares Mp's common centroid and has its own cascode on VCP, so its
drain copies Mp's; six IBP units of the reference feed it, and Rb returns
its gate voltage to Mp's gate. A MIM capacitor Cpx on PX, the node between Mp
and Mpc, sets with Mpc's gm the lag that brings the sinker's third-order
current into anti-phase with M1's. The gate, source and drain inductors are lumped
models with a Q of 10, outside the drawn core. The output follower's drain
resistor drives its current sink in antiphase, so the output stage works
push-pull. Its gate takes about three quarters of D through a capacitive
divider, which lowers the stage's own IM3 referred to RFIN dB for dB at no
cost in noise.

## Blocks

| block | file | contents |
|---|---|---|
| meisink | ip/meisink.spice | top level: Cin, Lg, Ls, Ld, core, bias, buffer |
| lna_core | ip/lna_core.spice | the drawn core: cascode, sinker, replica mirror |
| lna_cascode | ip/lna_cascode.spice | M1 (40 x 4 um), M2 (80 x 3 um), Cex, Rdeq, cascode gate switch and decoupling |
| lna_sinker | ip/lna_sinker.spice | Mp (80 x 5 um), its cascode Mpc (20 x 5 um), Cpx (about 140 fF), the bias device and its cascode, Cc, Rb, VCP's decoupling |
| lna_mirror | ip/lna_mirror.spice | replica of M1, one 4.3 um finger (about 1:37), R1, power-down pull-down |
| lna_bias | ip/lna_bias.spice | beta-multiplier reference with start-up, VGS/R leg, the sinker's six IBP units, the VCP replica, PD inverter, output mirrors |
| lna_buffer | ip/lna_buffer.spice | 0.65 pF gate divider, push-pull source follower (330 x 0.165 um lvt): a 24 ohm drain resistor drives the 1:48 sink through 3 pF; output MIM |
| ind_q10 | ip/ind_q10.spice | inductor with series loss for Q = 10 at 2.14 GHz |
| model | model/meisink.va | Verilog-A model of the whole amplifier, fitted at each corner |

| port | direction | function |
|---|---|---|
| RFIN | input | 50 ohm RF input, AC-coupled inside |
| RFOUT | output | AC-coupled output into 50 ohm and 150 fF |
| PD | input | power-down, active high, driven from VSS to VDD; not yet a 1.8 V CMOS logic input (signoff/pending, lna_input) |
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | |

## Results

Every figure below comes from one whole sign-off run, `make check` in the
working tree at revision 07604a9 (`signoff run` on signoff/lna_core.toml and
signoff/meisink.toml), whose table is left in
build/signoff/meisink/spec/table.md. The next revision put the rows that
missed on signoff/pending and started the stage bench's ladder at -30/-35 dBm,
where every corner had settled (the same +9.00 dBm at tt in a run of its own).
lna_core is simulated from its extraction (Magic, capacitance only) with the
gate resistance of M1 and Mp carried outside it as named estimates. lna_bias
and lna_buffer are simulated from their schematics with junction areas and
estimated wire loads. Model figures come from the Verilog-A model fitted at
that corner in the same run. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.7 V, res and MIM high), ff_hot and ff_cold (1.9 V, res and MIM low), at -40
and 85 C. doc/datasheet.rst gives every figure over the corners, with plots.

| row | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| S21 lowest in band | at least 10 dB | 13.06 dB | 12.46 dB | ff_hot | extracted core |
| S21 window in band | at most 2 dB | 0.64 dB | 0.66 dB | ss_cold | extracted core |
| S11 highest in band | at most -6 dB | -8.27 dB | -7.21 dB | ff_hot | extracted core |
| noise figure highest in band | at most 5.0 dB | 3.39 dB | 4.43 dB | ss_hot | extracted core |
| noise figure, stretch | at most 3.5 dB at tt | 3.39 dB | | | extracted core |
| IIP3 lowest in band | at least -8 dBm | +4.88 dBm | +2.72 dBm | ff_cold | model |
| IIP3 lowest in band, stretch | at least -5 dBm at tt | +4.88 dBm | | | model |
| model against transistors, IIP3 at 2.14 GHz | within 1.5 dB | 0.29 dB | 0.29 dB | tt | model and extracted core |
| supply power | at most 34 mW at tt | 30.53 mW | | | extracted core |
| supply current with PD high | at most 10 uA | 0.079 uA | 0.890 uA | ff_hot | extracted core |
| wake-up to 1% of the core current | at most 1 us | 0.464 us | 0.635 us | ss_cold | extracted core |
| gain of a 2.14 GHz tone after a supply ramp | at least 10 dB | 13.57 dB | 12.96 dB | ff_hot | extracted core |
| Rollett K, 0.1 to 10 GHz | above 1 | 131 | 114 | ff_hot | extracted core |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.962 | 0.968 | ff_cold | extracted core |
| reference current after supply ramps | at least 5 uA | 23.9 uA | 17.3 uA | ss_cold | schematic (lna_bias) |
| S21 lowest, 20 mismatch samples | at least 10 dB | | 12.65 dB | tt | extracted core |
| supply power, 20 mismatch samples | at most 34 mW | | 32.36 mW | tt | extracted core |

The project adds rows of its own, each judged on the extracted core:

| row | limit | tt | worst | at | status |
|---|---|---|---|---|---|
| output stage alone, IIP3 referred to RFIN | +6 dBm every corner | +9.00 dBm | +7.62 dBm | ff_hot | met |
| IIP3 at RFOUT, transistor two-tone at 2.14 GHz | +6 dBm at tt, +3 dBm every corner | +5.87 dBm | +3.41 dBm | ff_cold | tt unmet, pending; every corner met |
| sinker's IIP3 gain at RFOUT | 3 dB at tt, 2 dB every corner | 3.55 dB | 1.42 dB | ff_hot | tt met; every corner unmet, pending |
| IIP3 at RFOUT, 20 mismatch samples at tt | 0 dBm | | +4.89 dBm | tt | met |
| model IIP3 in band at tt | +1.5 dBm | +4.88 dBm | | | met |
| model P1dB against the transistors' at 2.14 GHz | within 1 dB | 0.11 dB | 0.14 dB | ss_cold | met |
| IIP3 at D, sinker on | +11 dBm at tt, +8 dBm every corner | +9.08 dBm | +4.40 dBm | ff_cold | unmet, pending |
| sinker's IIP3 gain at D | 6 dB at tt, 3 dB every corner | 5.62 dB | 1.91 dB | ff_cold | unmet, pending |
| sinker current within 1% after PD falls | at most 1.0 us | 0.638 us | 0.785 us | ss_cold | met |
| source-drain voltage of Mp | at least 0.3 V | 0.353 V | 0.334 V | ss_cold | met |
| source-drain voltage of Mpc | at least 0.3 V | 0.606 V | 0.565 V | ff_hot | met |
| buffer current after a power-down and wake-up | at least 5 mA | 8.86 mA | 7.34 mA | ss_cold | met |

The sinker's effect is the IIP3 with its bias on, less with it off, from the
transistor two-tone 5 MHz either side of 2.14 GHz in the model bench, at
-30 dBm a tone (the IM3 slope held 3 +/- 0.3 at every corner from -30 to
-25 dBm). The stage bench drives the output stage alone from D's impedance at
D's DC level and level and refers its intercept to RFIN by the gain from RFIN
to D. The compression points come from a 2.14 GHz tone stepped through the
whole circuit. The power bench gives the currents and the source-drain
voltages from node voltages outside the devices:

| corner | IIP3 at D, on | at D, off | gain at D | IIP3 at RFOUT, on | at RFOUT, off | gain at RFOUT | output stage alone | P1dB, transistors | sinker current | core current | Vsd of Mp | Vsd of Mpc | supply power |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +9.08 dBm | +3.46 dBm | 5.62 dB | +5.87 dBm | +2.32 dBm | 3.55 dB | +9.00 dBm | -8.48 dBm | 315 uA | 7.24 mA | 0.353 V | 0.606 V | 30.53 mW |
| ss_cold | +6.35 | +1.47 | 4.88 | +4.92 | +0.78 | 4.14 | +9.59 | -8.73 | 213 | 4.92 | 0.334 | 0.648 | 21.94 |
| ss_hot | +5.89 | +3.23 | 2.66 | +3.66 | +1.78 | 1.88 | +7.67 | -8.79 | 303 | 6.89 | 0.353 | 0.622 | 25.78 |
| ff_hot | +7.88 | +5.27 | 2.61 | +4.74 | +3.31 | 1.42 | +7.62 | -8.67 | 469 | 10.33 | 0.379 | 0.565 | 43.22 |
| ff_cold | +4.40 | +2.49 | 1.91 | +3.41 | +1.63 | 1.78 | +9.18 | -9.16 | 321 | 7.01 | 0.346 | 0.584 | 35.74 |

Over the 20 mismatch samples at tt the sinker's current spreads from 290 to
333 uA (sigma 12.3 uA) and the core's from 6.63 to 7.49 mA (sigma 0.26 mA),
and the IIP3 at RFOUT from +4.89 to +6.22 dBm. The core wakes to 1% of its
current in 0.35 to 0.64 us and the sinker in 0.51 to 0.79 us, both slowest at
ss_cold. lna_core alone, fed an ideal IBN of 210 uA, draws 6.50 to 7.81 mA
(signoff/lna_core.toml, at least 6 and at most 8 mA).

The output stage's own IIP3, referred to RFIN, is now 1.6 dB or more over its
+6 dBm row at every corner, and the sinker's gain at RFOUT at tt (3.55 dB)
is 0.6 of its gain at D, against 0.45 before. The rows at D stay short after
four recorded attempts (doc/failures.rst, "Sinker phase over the corners" and
"Designed capacitance on PX") and stand on signoff/pending with their best
figures. The sinker is the part that limits there: ff_cold lacks the lag that
Cpx gives and ss_hot the current, and one capacitance and one bias cannot
serve both. None of the bias sources tried (units of the reference at any
length, of the VGS/R leg, lvt and hvt devices) rises 1.9 times from ff_cold
to ss_hot; a current proportional to absolute temperature and a trimmed
current were not tried. Two rows at RFOUT follow from it and also stand on
signoff/pending after three recorded attempts (doc/failures.rst, "Rows at
RFOUT"): at ff_cold the sinker's gain at D (1.91 dB) is under the 2 dB asked
at RFOUT, and the +6 dBm at tt would need more gain given up ahead of the
output stage, which costs noise figure that tt no longer has (3.387 against
3.40 dB).

## Model

model/meisink.va is a Verilog-A model of the whole amplifier with its pins,
compiled by OpenVAF into build/model/. It has a series input network, a
transconductance with a cubic term into a parallel drain tank, an output
stage with its own cubic term and an eighth-order clip, an
input-referred noise source, the supply current and a wake-up envelope that
is a smooth function of V(PD) through two first-order states. The model bench
(signoff bench `model`, meisink/modelbench.py) fits its parameters at every
corner from runs of the extracted core and of the output stage alone made in
the same run, sweeps two tones and compression across the band on the model,
and compares the model's IIP3 at 2.14 GHz with a transistor two-tone. The
clip is fitted so that the model's P1dB at 2.14 GHz equals the transistors',
from a tone stepped through the whole circuit in 1.5 dB steps until its gain
has fallen by 1 dB.
doc/datasheet.rst lists its equations, its fit errors and its limits.

## Layout

lna_core is drawn by layout/draw_core.py with klayout.db: M1 in two halves
about its replica with dummies; Mp, its cascode Mpc and the bias device Md in
one diffusion as a second common centroid, each pair of Mpc fingers between
the two drains of an Mp unit, and Md's cascode Mdc beside it; Cpx above the
sinker's ring, reached from the PX stripes on metal 4; M2, the switches, the
resistors and the other MIM capacitors, with ports labelled on metal.
The run is DRC clean in KLayout and Magic and matches its schematic in
netgen. It covers 11308 um2 and its wiring adds 1142 fF
(signoff/lna_core.toml). doc/lna_core_layout.png is drawn from the GDS by
layout/plot_core.py (`make plots`). The GDS is built into build/ and never
committed.

## Setting up

The project needs the machine's own tools and three Python packages:

| tool | use |
|---|---|
| signoff | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| OpenVAF | compiles model/meisink.va for ngspice |
| Magic, netgen, KLayout | DRC, LVS and extraction of lna_core, run by signoff |
| a Python with the klayout module ($PYTHON_EXE) | layout/draw_core.py and layout/plot_core.py |
| the SKY130 PDK under $PDK_ROOT | device models |
| Python 3 with numpy, scikit-rf, matplotlib and pytest | measurement and fitting scripts, plots and tests (requirements.txt) |

    make typical    # every bench at the typical corner, with its figures
    make check      # build, unit tests, the pending list and the whole sign-off run

Every target first makes build/venv from requirements.txt when it is missing
or older, and runs with it, so these two commands need nothing else on a
machine that has the tools above. `make typical` runs every bench, prints
every figure and ends like the sign-off: a row that misses but stands on
signoff/pending is named as pending, and the target exits 0 unless another row
missed or a bench failed, which it names. `make check` ends with SIGNOFF OPEN while everything that fails is on
signoff/pending. `make sim BENCH=wake CORNER=ss_cold` runs one
bench at one corner, and `make crossings` (outside CI) runs every bench at the
crossings of the supply, temperature and passive ranges and rewrites
doc/crossings.rst. After a whole run, `make plots` draws the datasheet's plots
from it and `make views` collects the Touchstone files, the extracted netlist,
the GDS, the compiled model with a card for every corner and an example
testbench into build/views/. CI runs `.ci/run`, which checks the tools and calls
`make check`. A SIGNOFF OPEN verdict means that everything that fails is on
the list in signoff/pending; CI prints that list.

## Repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file, hand-written |
| benches/ | one ngspice deck a bench; benches/model/ holds the decks of the model bench |
| model/ | the Verilog-A model and an example testbench for it |
| meisink/ | measurement and fitting package (`python3 -m meisink`) and the model bench, see meisink/README.md |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests; cases/ holds the decks the tests write, faults/ the planted-bug patches |
| layout/ | the drawing script of lna_core and its plot |
| doc/ | datasheet, design review, design failures, the crossings report (generated by doc/crossings.py), the plots (generated by doc/plots.py and layout/plot_core.py) and the views script |
