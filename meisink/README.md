# meisink measurement package

The testbenches of the LNA are plain ngspice decks. After each run the post script of the bench calls `python3 -m meisink COMMAND ...`, which reads the files that the deck wrote and prints one figure a line as `name = value` (for example `s21_min_db = 12.34`). The sign-off tool reads these lines. The package uses only numpy, scikit-rf and the standard library.

## Commands

| command | input | figures |
| --- | --- | --- |
| `sp FILE.s2p [--band LOW HIGH]` | Touchstone file from `wrs2p` (`# Hz S RI R 50`), band 1.9 to 2.4 GHz by default | `s21_min_db`, `s21_window_db`, `s11_max_db` |
| `stab FILE.s2p [--band LOW HIGH]` | the same, band 0.1 to 10 GHz by default | `k_min`, `delta_max` |
| `noise FILE.raw [--band LOW HIGH] [--rs OHM]` | raw file of the `noise1` plot, source 50 ohm by default | `nf_max_db` |
| `twotone --f1 F1 --f2 F2 --load R --vector NAME --name FIGURE [--off FILE PIN ... --off-name OFF --gain-name GAIN] FILE PIN [FILE PIN ...]` | one linearized transient record, or one for each level of a ladder, and records with the sinker's bias off | `FIGURE` and `STEM_floor_db`, with a ladder also `FIGURE_im3_slope` and `STEM_pin_dbm`, and with `--off` the IIP3 `OFF` of the off record at the lower level of the pair, `OFFSTEM_floor_db` and `GAIN`, the IIP3 less `OFF` |
| `needs --f1 F1 --f2 F2 --load R --level L --write FILE FILE PIN [FILE PIN ...]` | the records of a ladder that exist so far | none; writes `needed` (1 or 0) into FILE, for the deck that runs the ladder |
| `tone --f F --pin PIN --load R --vector NAME FILE` | one linearized transient record | `gain_db` |
| `wake FILE --pd NAME --core NAME --buffer NAME --sinker NAME [--threshold V] [--tail S]` | transient record of the power-down bench | `settle_us`, `sinker_settle_us`, `core_ma`, `buffer_ma`, `sinker_ua` |

File arguments are taken relative to `--dir`. Without it they are relative to `$SIGNOFF_DIR`, and without that to the current folder. A command that cannot compute every figure prints none of them. It writes the reason to stderr and exits with status 1 (status 2 for a usage error). Values are printed with six significant digits.

## Figures

The band figures use every point of the file from the low to the high edge, edges included. The file must reach both edges and must have at least 3 points in the band.

| figure | definition |
| --- | --- |
| `s21_min_db` | lowest 20 log10 \|S21\| in band |
| `s21_window_db` | highest less lowest \|S21\| in band, in dB |
| `s11_max_db` | highest 20 log10 \|S11\| in band |
| `k_min` | lowest Rollett K = (1 - \|S11\|² - \|S22\|² + \|Δ\|²) / (2 \|S12 S21\|) in band |
| `delta_max` | highest \|Δ\| = \|S11 S22 - S12 S21\| in band |
| `nf_max_db` | highest 10 log10(1 + inoise² / (4 k T0 Rs)) in band, T0 = 290 K |
| IIP3 (`--name`) | PIN + (P_fund - P_im3) / 2, from the weaker fundamental and the stronger IM3 product, in dBm |
| `STEM_floor_db` | stronger IM3 product less the floor, the lower of the pair's two records |
| `STEM_pin_dbm` | PIN of the lower record of the pair that the ladder settled on |
| `FIGURE_im3_slope` | IM3 level change per dB of input between the two records of that pair |
| `gain_db` | output power at F into the load less the available input power PIN |
| `settle_us` | time from the second PD falling edge until the core current last lies outside ±1 % of its final value |
| `sinker_settle_us` | the same for the sinker's current |
| `core_ma`, `buffer_ma`, `sinker_ua` | final currents, as magnitudes |

K is computed wherever S12 S21 is not exactly zero, however small S12 is. A point with S12 S21 equal to zero fails the command.

The noise figure assumes that `inoise_spectrum` is referred to the source voltage and that the deck makes both the source resistor and the load noiseless (`noisy=0`), so the source noise is added here.

## Transient records

The `tone` and `twotone` records must come from `linearize`, because the FFT is taken with no window. The time step must be uniform within 1e-6 of the step. The record must hold a whole number of periods of every tone and of the 5 MHz grid, within 1e-3 of a period. A record that ends on the first sample of the next period, as `linearize` writes it, has that sample dropped. Output power is |A|² / (2 R) for a peak amplitude A. PIN is the available power of each tone, in dBm.

STEM is the figure's name without a trailing `_dbm` (`iip3_d_dbm` gives `iip3_d_floor_db`).

## Two-tone checks

The floor of a record is the level of the strongest of three empty bins, half a tone spacing below f1, between the tones and half a spacing above f2 (2.130, 2.140 and 2.150 GHz for tones at 2.135 and 2.145 GHz). No intermodulation product of any order falls there, so what they hold is numerical error and the leakage of unfinished settling. An intercept is reported only where the floor of every record it uses lies at least 20 dB under the record's stronger IM3 product.

A pair of records must also show an IM3 slope of 3 ± 0.3 dB/dB and a fundamental slope of 1 ± 0.1 dB/dB, which places both in the cubic region. Near a cancellation null of the third-order term the fifth order takes over at the higher level and the slope leaves 3. The levels of a ladder are therefore tried as pairs of neighbours from the highest down (-30/-25, -35/-30 and -40/-35 dBm a tone in the benches), and the first pair that passes both checks gives the IIP3 of its lower record. When no pair passes, no figure is printed.

`twotone` reads a record only when the walk down the ladder reaches it, so the records below the pair that passes need not exist. A deck that runs the ladder asks `needs` before each level below the first pair. The answer is 1 when, for any vector of the records, every pair above has failed and the walk stops at that level. The deck loads the answer with `load` and stops when it is 0.

## Wake-up checks

PD must start high and cross the threshold (half of its highest value by default) falling, rising and falling again, at t1, t2 and t3. It must not rise again afterwards. Every mean is taken by trapezoidal integration over time, because the time points of a transient run are uneven.

| value | window |
| --- | --- |
| first PD-low current | `--tail` (0.5 µs) before t2 |
| final current | the last `--tail` of the record |
| recovered buffer and sinker current | 50 ns centred 1 µs after t3 |

The command fails when the final core current differs from the first PD-low one by more than 1 %, when the recovered buffer or sinker current differs from its first PD-low value by more than 5 %, or when the record ends less than `--tail` after t3 + 1 µs. Currents are compared as magnitudes, so the sign convention of ngspice does not matter.

## Library

| module | contents |
| --- | --- |
| `meisink.rawfile` | `read_raw(path)` returns the first plot of a binary or ascii, real or complex raw file as a `RawPlot` (`name`, `flags`, `vectors`, with case-insensitive lookup). `write_raw` writes the same format. |
| `meisink.sparams` | `read_s2p`, `band_figures`, `rollett_k`, `delta`, `stability_figures` |
| `meisink.noise` | `noise_figure_db`, `nf_max_db` |
| `meisink.tones` | `coherent_samples`, `tone_amplitudes`, `power_dbm`, `iip3_dbm`, `two_tone`, `check_slopes`, `tone_gain_db` |
| `meisink.wake` | `wake_edges`, `time_mean`, `settling_time`, `wake_figures` |
| `meisink.fit` | fits of the Verilog-A model: `fit_input_network`, `fit_core`, `fit_follower`, `cubic_coefficient`, `all_pass_cubic`, `fit_noise`, `fit_wake`, `compression_point`, `compressed`, `model_tone_gain_db`, `fit_follower_clip` |
| `meisink.modelbench` | the model bench, `python3 -m meisink.modelbench`, which signoff runs as a command at each corner |

Every failure raises `meisink.MeasurementError`. Problems with a raw file raise its subclass `RawFileError`: a missing or empty file, a garbled or incomplete header, no variables, fewer data than `No. Points` declares, an unparsable number, or a NaN or infinite value.

## Model bench

`python3 -m meisink.modelbench` runs in the run folder that signoff gives it
(`SIGNOFF_DIR`), with the corner's model header and the cells' netlists
(`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`), so lna_core is its extraction. It copies
the decks of benches/model/ there and runs them with ngspice in batch mode. A
deck fails the bench when ngspice exits non-zero, prints an error, or leaves
an expected file unwritten.

| step | decks | result |
| --- | --- | --- |
| transistor runs | transistor_twotone, transistor_nosinker, transistor_ac, transistor_wake, transistor_compression | two-tone records at -30 and -25 dBm a tone and with the sinker's bias off at -30 dBm, AC gain to D and RFOUT, input and output impedance, noise, wake-up and supply current, and the first batch of tones at 2.14 GHz |
| ladder | transistor_twotone, transistor_nosinker | at -35 and then -40 dBm, with the sinker's bias on and off, only while a pair above fails at D or at RFOUT |
| compression | transistor_compression | the next batches of tones, only while the gain has not yet fallen 1 dB |
| output stage alone | follower_twotone | lna_buffer with lna_bias, driven at the drain's bias with the drain's tone amplitude at both levels |
| fit | | model_card.spice and model_parameters.json |
| model runs | model_ac, model_twotone, model_compression, model_wake | the fitted model at 1.9 to 2.4 GHz |

| parameter | fitted from |
| --- | --- |
| `rin`, `lin`, `cin` | input impedance over the band, series R, L and C |
| `gm`, `rd`, `cd` | drain voltage per volt of source over the band, with the 8 nH drain inductor `ld` fixing the scale |
| `af`, `rout` | output resistance from the output impedance, then gain from the drain-to-output transfer into 50 ohm and 150 fF through `cout` (10 pF) |
| `c3`, `tc3` | IM3 products at D against the tones at the control voltage, both levels; `tc3` is the all-pass lag that gives the products their measured phase |
| `b3`, `tb3` | IM3 products at the output of the stage alone against the tones at its input, less the input's own products |
| `en2`, `in2` | noise figure over the band, as input voltage noise and drain current noise, neither negative |
| `vclip` | the transistors' compression point at 2.14 GHz, with every other parameter fixed (see below) |
| `ion`, `ipd` | supply current at the end of the wake-up record and just before the second PD falling edge |
| `tau` | the time constant of two equal first-order stages with the transistors' 1% settling time |

The two-tone decks take each tone's level from `-D level=N` on the ngspice
command line, so one deck serves every level of the ladder. D and RFOUT each
settle on their own pair. The record with the sinker's bias off is taken at
the lower level of that pair, because the sinker's gain compares two IIP3 at
one level, and the core's cubic term is fitted from the drain records of the
pair at D. `MEISINK_JOBS` caps the simulations that run at once (by default
every simulation of a step runs in parallel).

The compression sweep drives the whole circuit with one tone at 2.14 GHz
through 50 ohm into 50 ohm and 150 fF, one run a level, and records 50 ns (a
whole period of the 20 MHz grid) after 100 ns with the tone on. The sinker's
and the sink's gates shift under a strong tone and settle in about 40 ns. At
-8 dBm and tt a 300 ns wait moves the gain by 0.006 dB. The levels run in
batches, and the sweep stops after the first batch in which the gain has
fallen 1 dB from its value at -30 dBm:

| batch | levels (dBm) |
| --- | --- |
| 1, with the other transistor runs | -30, -13.5, -12, -10.5, -9 |
| 2 | -7.5, -6, -4.5, -3 |
| 3 | -1.5, 0, 1.5, 3 |

When the gain has not fallen 1 dB at 3 dBm, the bench fails. The input
compression point is interpolated linearly in dB between the two levels
about the 1 dB drop.

The model has no feedback from its output to its input, so its steady state
under one tone follows in one pass (`model_tone_gain_db`): the control voltage
is a sine, the core's cubic acts on it through its all-pass, the core's
harmonics pass through the tank, and the follower's cubic and clip act on the
drain voltage. `fit_follower_clip` bisects on vclip until the model's
compression point, found on a 0.05 dB grid, equals the transistors'. It fails
when the fitted cubics alone compress the model before the transistors.

The bench prints the model's `iip3_min_dbm` (two tones 5 MHz either side of
seven frequencies from 1.9 to 2.4 GHz, 3:1 slope and floor checked at each)
with the lowest floor margin of that sweep, `iip3_floor_db`,
`p1db_min_dbm` (lowest in band), `p1db_2140_dbm`, `iip3_2140_dbm` and
`wake_us`. From the transistors it prints
the following, at RFOUT under the names shown and at D with `_d` after
`transistor_iip3`.

| figure | meaning |
| --- | --- |
| `transistor_iip3_dbm` | IIP3 of the pair that the ladder settled on |
| `transistor_iip3_im3_slope`, `transistor_iip3_floor_db` | its IM3 slope and floor margin |
| `transistor_iip3_pin_dbm` | the lower level of that pair |
| `transistor_iip3_off_dbm`, `transistor_iip3_off_floor_db` | IIP3 and floor margin with the sinker's bias off, at that level |
| `sinker_gain_db`, `sinker_gain_d_db` | IIP3 with the sinker's bias on less with it off, at RFOUT and at D |
| `sinker_ua`, `core_ma` | sinker current (I(Ls) - I(Ld)) and core current (I(Ld)) at the operating point |

It also prints `transistor_p1db_dbm` (the compression sweep), `iip3_error_db`
and `p1db_error_db` (model against transistors at 2.14 GHz, as magnitudes), and
the largest differences between model and transistors in band of S11, gain
and noise figure (`s11_error_db`, `gain_error_db`, `nf_error_db`).

model_sweep.json holds the model's IIP3 and compression point at each
frequency of the sweep, and the transistors' gain at each level that the
compression sweep ran (`transistor_pin_dbm`, `transistor_gain_db`).

## Tests

`python3 -m pytest -q tests` runs the tests from the repository root. The decks in `tests/cases/` whose names begin with `meas_` belong to these tests, and `model_known.sp` runs the compiled model with known parameters. The decks are run on one thread in a temporary folder. A test that needs ngspice or OpenVAF fails when it is missing.
