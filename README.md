# meisink

meisink is a SKY130 hard macro: an inductively degenerated cascode low-noise
amplifier for 1.9 to 2.4 GHz, with a folded PMOS IMD sinker and a power-down
pin with a defined wake-up. It runs from one supply of 1.7 to 1.9 V over -40 to
85 C, takes a 50 ohm RF input through an on-chip MIM capacitor, and drives a
50 ohm test load in parallel with 150 fF of mixer gate capacitance.

```
 RFIN -- Cin -- Lg --+-- G ----------------+                    VDD
                     |                     |                     |
             R1 to the replica      Cc -- Rph -- Mp (sinker)   Ld || Rdeq
                     |                           |               |
                    M1 ------------ X ---------- M2 ------------ D -- follower -- Cout -- RFOUT
                     |
                    Ls                    lna_bias: beta multiplier, VGS/R leg, PD inverter
```

The sinker Mp is a PMOS whose gate is AC-coupled to the input device's gate
and whose drain current is folded into the cascode node X. Its first-order
current adds to that of M1, and it is biased where its third-order term has
the opposite sign to M1's, so the two partly cancel. The gate, source and drain
inductors are lumped models with a Q of 10, outside the drawn core.

## Blocks

| block | file | contents |
|---|---|---|
| meisink | ip/meisink.spice | top level: Cin, Lg, Ls, Ld, core, bias, buffer |
| lna_core | ip/lna_core.spice | the drawn core: cascode, sinker, replica mirror |
| lna_cascode | ip/lna_cascode.spice | M1 (40 x 4 um), M2, Cex, Rdeq, cascode gate switch and decoupling |
| lna_sinker | ip/lna_sinker.spice | Mp (80 x 5 um), its 1:8 bias diode, Cc, Rph, Rb, power-down pull-up |
| lna_mirror | ip/lna_mirror.spice | 1:40 replica of M1, R1, power-down pull-down |
| lna_bias | ip/lna_bias.spice | beta-multiplier reference with start-up, VGS/R leg, PD inverter, output mirrors |
| lna_buffer | ip/lna_buffer.spice | source follower with series gate resistor, 1:40 sink, output MIM |
| ind_q10 | ip/ind_q10.spice | inductor with series loss for Q = 10 at 2.14 GHz |

| port | direction | function |
|---|---|---|
| RFIN | input | 50 ohm RF input, AC-coupled inside |
| RFOUT | output | AC-coupled output into 50 ohm and 150 fF |
| PD | input | power-down, 1.8 V CMOS, active high |
| VDD | supply | 1.7 to 1.9 V |
| VSS | ground | |

## Results

Every figure below comes from one whole sign-off run of this revision,
`signoff run signoff/meisink.toml` (the `make check` of CI, whose table is left
in build/signoff/meisink/spec/table.md). All are from the schematic: lna_core
is not drawn yet, so it is simulated with junction areas and estimated wire
loads, and no figure comes from an extracted layout. The model rows are not
measured, because the Verilog-A model is not built yet. Corners are tt
(1.8 V, 27 C), ss_cold and ss_hot (1.7 V, res and MIM high), ff_hot and ff_cold
(1.9 V, res and MIM low), at -40 and 85 C.

| row | limit | tt | worst | at |
|---|---|---|---|---|
| S21 lowest in band | at least 10 dB | 13.78 dB | 13.03 dB | ss_hot |
| S21 window in band | at most 2 dB | 0.51 dB | 0.57 dB | ss_cold |
| S11 highest in band | at most -6 dB | -9.51 dB | -8.00 dB | ff_hot |
| noise figure highest in band | at most 5.0 dB | 3.39 dB | 4.42 dB | ss_hot |
| noise figure, stretch | at most 3.5 dB at tt | 3.39 dB | | |
| supply power | at most 34 mW at tt | 26.41 mW | | |
| supply current with PD high | at most 10 uA | 0.085 uA | 0.436 uA | ff_hot |
| wake-up to 1% of the core current | at most 1 us | 0.426 us | 0.665 us | ss_cold |
| gain of a 2.14 GHz tone after a supply ramp | at least 10 dB | 14.18 dB | 13.48 dB | ss_hot |
| Rollett K, 0.1 to 10 GHz | above 1 | 122 | 100 | ff_cold |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.943 | 0.954 | ff_cold |
| reference current after supply ramps | at least 5 uA | 24.0 uA | 17.4 uA | ss_cold |
| S21 lowest, 20 mismatch samples | at least 10 dB | | 13.46 dB | tt |
| supply power, 20 mismatch samples | at most 34 mW | | 27.83 mW | tt |
| IIP3, model, in band | at least -8 dBm | not measured | | |
| IIP3, model, stretch | at least -5 dBm at tt | not measured | | |
| model against transistors | within 1.5 dB | not measured | | |

The project adds two rows of its own. A transistor two-tone 5 MHz either side
of 2.14 GHz gives an IIP3 of -0.35 dBm at tt and -1.84 dBm at ss_hot (at least
-8 dBm), and the buffer carries 6.24 mA at tt and 5.37 mA at ss_hot after a
power-down and wake-up (at least 5 mA). Without the sinker's bias the same
two-tone gives -0.81 dBm at tt, so the sinker adds about 0.5 dB there. The
output follower limits the IIP3, which is why the sinker's share is small.

## Setting up

The project needs the machine's own tools and three Python packages:

| tool | use |
|---|---|
| signoff | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| the SKY130 PDK under $PDK_ROOT | device models |
| Python 3 with numpy, scikit-rf and pytest | measurement scripts and their tests (requirements.txt) |

    make typical    # every bench at the typical corner, with its figures
    make check      # build, unit tests, the pending list and the whole sign-off run

`make sim BENCH=wake CORNER=ss_cold` runs one bench at one corner. CI runs
`.ci/run`, which installs the Python packages in build/venv and calls
`make check`. A SIGNOFF OPEN verdict means that everything that fails is on
the list in signoff/pending; CI prints that list.

## Repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a file, hand-written |
| benches/ | one ngspice deck a bench |
| meisink/ | measurement package (`python3 -m meisink`), see meisink/README.md |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests; cases/ holds the decks the tests write, faults/ the planted-bug patches |
| doc/ | design review and design failures |
