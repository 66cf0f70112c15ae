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
                     |                              |                     |
                     |                        VCP - Mpc (its cascode)     |
                     |                              |                     |
                    M1 ------------ X --------------+---- M2 ------------ D -- push-pull follower -- Cout -- RFOUT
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
drain copies Mp's; four IBP units of the reference feed it, and Rb returns
its gate voltage to Mp's gate. The gate, source and drain inductors are lumped
models with a Q of 10, outside the drawn core. The output follower's drain
resistor drives its current sink in antiphase, so the output stage works
push-pull.

## Blocks

| block | file | contents |
|---|---|---|
| meisink | ip/meisink.spice | top level: Cin, Lg, Ls, Ld, core, bias, buffer |
| lna_core | ip/lna_core.spice | the drawn core: cascode, sinker, replica mirror |
| lna_cascode | ip/lna_cascode.spice | M1 (40 x 4 um), M2 (80 x 3 um), Cex, Rdeq, cascode gate switch and decoupling |
| lna_sinker | ip/lna_sinker.spice | Mp (80 x 5 um), its cascode Mpc (20 x 5 um), the bias device and its cascode, Cc, Rb, VCP's decoupling |
| lna_mirror | ip/lna_mirror.spice | 1:40 replica of M1, R1, power-down pull-down |
| lna_bias | ip/lna_bias.spice | beta-multiplier reference with start-up, VGS/R leg, the sinker's four IBP units, the VCP replica, PD inverter, output mirrors |
| lna_buffer | ip/lna_buffer.spice | push-pull source follower: a 27 ohm drain resistor drives the 1:40 sink through 3 pF; output MIM |
| ind_q10 | ip/ind_q10.spice | inductor with series loss for Q = 10 at 2.14 GHz |
| model | model/meisink.va | Verilog-A model of the whole amplifier, fitted at each corner |

| port | direction | function |
|---|---|---|
| RFIN | input | 50 ohm RF input, AC-coupled inside |
| RFOUT | output | AC-coupled output into 50 ohm and 150 fF |
| PD | input | power-down, 1.8 V CMOS, active high |
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | |

## Results

Every figure below comes from one whole sign-off run,
`signoff run signoff/meisink.toml` in the `make check` of CI on a clean clone
of revision 2ab9e8a, whose table is left in build/signoff/meisink/spec/table.md.
Later revisions up to this one change documents, plots, the tool check of
.ci/run, a make prerequisite and the model bench's code, which gives the same
figures at tt from the same records. lna_core is simulated from its
extraction (Magic, capacitance only) with the gate resistance of M1 and Mp
carried outside it as named estimates. lna_bias and
lna_buffer are simulated from their schematics with junction areas and
estimated wire loads. Model figures come from the Verilog-A model fitted at
that corner in the same run. Corners are tt (1.8 V, 27 C), ss_cold and ss_hot
(1.7 V, res and MIM high), ff_hot and ff_cold (1.9 V, res and MIM low), at -40
and 85 C. doc/datasheet.rst gives every figure over the corners, with plots.

| row | limit | tt | worst | at | source |
|---|---|---|---|---|---|
| S21 lowest in band | at least 10 dB | 14.87 dB | 14.46 dB | ss_hot | extracted core |
| S21 window in band | at most 2 dB | 0.55 dB | 0.56 dB | ff_cold | extracted core |
| S11 highest in band | at most -6 dB | -8.06 dB | -6.99 dB | ff_hot | extracted core |
| noise figure highest in band | at most 5.0 dB | 3.36 dB | 4.37 dB | ss_hot | extracted core |
| noise figure, stretch | at most 3.5 dB at tt | 3.36 dB | | | extracted core |
| IIP3 lowest in band | at least -8 dBm | +2.57 dBm | +1.37 dBm | ss_hot | model |
| IIP3 lowest in band, stretch | at least -5 dBm at tt | +2.57 dBm | | | model |
| model against transistors, IIP3 at 2.14 GHz | within 1.5 dB | 0.24 dB | 0.30 dB | ss_hot | model and extracted core |
| supply power | at most 34 mW at tt | 27.62 mW | | | extracted core |
| supply current with PD high | at most 10 uA | 0.081 uA | 0.839 uA | ff_hot | extracted core |
| wake-up to 1% of the core current | at most 1 us | 0.536 us | 0.750 us | ss_cold | extracted core |
| gain of a 2.14 GHz tone after a supply ramp | at least 10 dB | 15.31 dB | 14.89 dB | ss_hot | extracted core |
| Rollett K, 0.1 to 10 GHz | above 1 | 66.8 | 55.1 | ff_cold | extracted core |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.969 | 0.974 | ff_cold | extracted core |
| reference current after supply ramps | at least 5 uA | 23.9 uA | 17.3 uA | ss_cold | schematic (lna_bias) |
| S21 lowest, 20 mismatch samples | at least 10 dB | | 14.65 dB | tt | extracted core |
| supply power, 20 mismatch samples | at most 34 mW | | 29.07 mW | tt | extracted core |

The project adds rows of its own. A transistor two-tone 5 MHz either side of
2.14 GHz (extracted core) gives an IIP3 at RFOUT of +3.40 dBm at tt and
+2.34 dBm at ss_hot, its worst (rows: at least +2 dBm at tt, 0 dBm at every
corner), and +2.78 dBm in the worst of 20 mismatch samples at tt, where the
sinker current spreads from 303 to 345 uA (sigma 12 uA). The model's IIP3 in
band is at least +1.5 dBm at tt (row model_iip3_typical, +2.57 dBm), a bound
that a slip in the sinker's bias breaks (+0.50 dBm). The buffer carries
6.96 mA at tt and 5.62 mA at ss_hot after a power-down and wake-up (at least
5 mA). lna_core alone, fed an ideal IBN of 210 uA, draws 6.85 to 7.97 mA
(signoff/lna_core.toml, at least 6 and at most 8 mA).

The sinker's effect is the IIP3 with its bias on, less with it off, from the
same transistor two-tone at -30 dBm a tone:

| corner | IIP3 at D, on | at D, off | gain at D | IIP3 at RFOUT, on | at RFOUT, off | gain at RFOUT | sinker current |
|---|---|---|---|---|---|---|---|
| tt | +6.48 dBm | +4.36 dBm | 2.13 dB | +3.40 dBm | +2.29 dBm | 1.11 dB | 322 uA |
| ss_cold | +5.10 | +2.13 | 2.97 | +2.87 | +0.88 | 1.99 | 204 |
| ss_hot | +5.79 | +3.80 | 1.99 | +2.34 | +1.43 | 0.91 | 300 |
| ff_hot | +8.04 | +6.48 | 1.57 | +3.44 | +3.09 | 0.35 | 529 |
| ff_cold | +5.93 | +4.61 | 1.31 | +3.69 | +2.70 | 0.99 | 355 |

The project's targets for the sinker's gain, 3 dB at D and 2 dB at RFOUT at
every corner, were missed by three recorded designs of its bias (see
doc/failures.rst). They stay as stretch rows of the project's own, printed in
every run and listed in signoff/pending.

## Model

model/meisink.va is a Verilog-A model of the whole amplifier with its pins,
compiled by OpenVAF into build/model/. It has a series input network, a
transconductance with a cubic term into a parallel drain tank, an output
stage with its own cubic term and a clip at its sink current, an
input-referred noise source, the supply current and a wake-up envelope that
is a smooth function of V(PD) through two first-order states. The model bench
(signoff bench `model`, meisink/modelbench.py) fits its parameters at every
corner from runs of the extracted core and of the output stage alone made in
the same run, sweeps two tones and compression across the band on the model,
and compares the model's IIP3 at 2.14 GHz with a transistor two-tone.
doc/datasheet.rst lists its equations, its fit errors and its limits.

## Layout

lna_core is drawn by layout/draw_core.py with klayout.db: M1 in two halves
about its 1:40 replica with dummies, Mp and its bias device in a second common
centroid, M2, the switches, the resistors and the MIM capacitors, with ports
labelled on metal. The run is DRC clean in KLayout and Magic and matches its
schematic in netgen. It covers 11943 um2 and its wiring adds 1027 fF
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
machine that has the tools above. `make sim BENCH=wake CORNER=ss_cold` runs one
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
