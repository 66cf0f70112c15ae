Design review
=============

The plan was reviewed before design work by reading and hand calculation,
without simulation, against the specification. A second review of the plan,
also by reading, added case S1. Each finding below gives the failing case, its
severity, the fix and the test or run that now covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A sinker sized for the upper estimate of M1's third-order term loads G
       with 1.1 to 2 pF and leaves S11 at -5.6 dB at best.
     - blocks S11, risks IIP3
     - The sinker is sized from the IM3 currents of M1 and Mp taken from the
       two-tone bench: 80 x 5 um at about 300 uA, 0.38 pF of gate behind a
       3 pF Cc. M1's overdrive and current carry the IIP3 row.
     - sp bench (s11_max, every corner); transistor two-tone of the model
       bench with and without the sinker's bias, every corner
   * - R2
     - vg leads vgs by 25 to 45 degrees, so the cancellation is limited, and
       the plan claimed that the sinker lowers the IM3 fed back by Ls.
     - risks IIP3 stretch and row
     - Rph is kept but small (about 15 ohm): at 160 ohm it formed a pole near
       2.6 GHz with the sinker's gate and cost more IM3 current than its lag
       gained in phase. The claim about Ls is dropped.
     - model bench, transistor two-tone with and without the sinker's bias,
       every corner
   * - R3
     - At ss_cold a constant-gm buffer current falls to 3 mA and the
       follower's IM3 pulls the total under -8 dBm.
     - risks IIP3 row
     - The buffer current comes from a VGS/R leg: 5.62 mA or more at every
       corner, 6.96 mA at tt. The follower first limited the IIP3, so it was
       made push-pull (F1).
     - project row buffer_after_wake; project row iip3_transistors; a
       buffer-only two-tone and the model's follower fit come with the model
   * - R4
     - With R1 of 10 kohm and Cc left out, the wake-up at ss_cold with res and
       MIM high takes 1.01 us plus the reference.
     - blocks wake_up
     - R1 about 4 kohm, Cin 4 pF, Rb (Cc + Cgp) about 60 ns since the sinker's
       bias was redesigned (F2), and a start-up kick coupled from the PD edge.
     - wake bench, every corner (0.749 us at ss_cold on the extracted core)
   * - R5
     - pd and wake benches that start with PD high read leakage from the
       reference's zero-current state, so a reference that ignores PD passes.
     - risks pd_current, wake_up
     - The pd bench starts with PD low and fails unless the core draws 1 mA
       before PD rises. The wake bench times the second falling edge and
       fails unless the final core current is within 1% of its first PD-low
       value.
     - pd and wake benches; planted fault reference_without_pd_switch,
       caught by pd_current
   * - R6
     - A source resistor noising at the corner's temperature reads a 5.2 dB
       noise figure as 4.93 dB at ff_hot, and a source resistor in series
       with an S-parameter port double-terminates the input.
     - risks nf_max, s11_max
     - The noise bench's source and load are noiseless and the 290 K source
       noise is added in the measurement script (a temperature expression on
       the resistor breaks it in ngspice). The ports alone terminate sp and
       stab.
     - unit test of the noise script on a resistive 3 dB pad at 27 C and 85 C
   * - R7
     - A 200 ns record that starts with the tones holds the tank's start-up,
       and the default tolerance adds a floor near -60 dBc.
     - risks model_agreement
     - The bias is settled, the tones run 20 ns, then exactly 200 ns are
       recorded at 8 ps with reltol 1e-5 (the model's own at 4 ps), and a
       3:1 IM3 slope is checked between two levels 5 dB apart.
     - unit test of the IIP3 extraction on a synthesized cubic; slope check in
       every twotone and model run
   * - R8
     - The mismatch rows cannot fail, and the sinker's current, which matching
       sets most, is not sampled.
     - risks IIP3 under mismatch
     - The power bench prints the core and sinker currents of every sample:
       4.5% and 4.8% sigma over 20 samples at tt.
     - power bench with 20 samples; project row iip3_mismatch (twotone bench,
       20 samples at tt, with the sinker current of every sample)
   * - S1
     - After a power-down the core returns but a self-biased buffer leg or the
       sinker could stay off, and no bench would see it.
     - risks the output after every power-down
     - The VGS/R leg takes its bias from the reference, so it has no stuck
       state of its own. The wake bench fails unless the buffer and sinker
       currents are within 5% of their first PD-low values 1 us after the
       second falling edge of PD.
     - wake bench, every corner; project row buffer_after_wake

Review of the first circuit
---------------------------

The first whole circuit was then read as netlists, benches, operating points
and waveforms, and its RF figures and IIP3 were recomputed with decks written
for the review. Findings F1 to F6 follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The whole circuit's IIP3 at 2.14 GHz is -0.35 dBm at tt while the core
       alone, read at D, reaches +7.50 dBm. The follower's IM3 is about five
       times the core's, so the sinker adds 0.46 dB at RFOUT.
     - hides the design's technique
     - The follower's drain resistor (about 27 ohm) drives the sink's gate
       through 3 pF, so the output stage works push-pull and its own IM3 falls
       by about 11 dB. IIP3 at RFOUT is +3.43 dBm at tt and +2.30 dBm at
       ss_hot, its worst, with 27.6 mW at tt.
     - model bench, every corner, transistor IIP3 at D and at RFOUT with and
       without the sinker's bias (project rows iip3_transistors and
       iip3_transistors_typical, stretch row sinker_gain_out); twotone bench,
       20 samples at tt (iip3_mismatch)
   * - F2
     - The sinker carries 149 uA at ss_cold and 723 uA at ff_hot (4.9:1)
       against 1.8:1 for the core, because its diode sits at its own Vsg and
       Mp at 1.05 V.
     - risks the sinker's gain
     - The bias device's drain is clamped one NMOS Vgs below VDD, as X is,
       and follows X within 0.1 V. The sinker carries 204 to 529 uA (2.6:1)
       against 5.2 to 10.5 mA in the core. Its gain at D stays under 3 dB at
       four corners, a row printed as unmet after three attempts.
     - model bench, every corner (sinker current printed), stretch row
       sinker_gain_d; twotone bench, 20 samples at tt (iip3_mismatch)
   * - F3
     - At ss_hot the noise figure has 0.6 dB of margin on the schematic, and
       gate resistance and layout capacitance on G, CN and PG are not
       simulated.
     - risks nf_max
     - M1 and Mp have gates contacted on both sides, their gate resistance
       (4.6 and 2.7 ohm) is carried outside the drawn core, and Lg and Cex were
       retuned for the extracted capacitance: 4.37 dB at ss_hot and 3.36 dB at
       tt on the extracted core.
     - noise bench, every corner, on the extracted core with the estimates in
       place; rows nf_max and nf_stretch
   * - F4
     - Benches probe devices inside lna_core, whose extracted devices are
       renamed. A missing vector voids the wake run or reads 0.
     - blocks wake_up once drawn
     - Benches read the sinker's current as I(Ls) - I(Ld) and the core's as
       I(Ld), outside the core.
     - every bench at every corner on the extracted core
   * - F5
     - Resistors off the kit's widths (Rph 40 x 0.5 um, R1 and Rb 1 um wide,
       xrref and xrvgs 2 and 1 um).
     - blocks layout
     - Every res_high_po is at 0.35, 0.69, 1.41, 2.85 or 5.73 um, Rph as seven
       5.73 um segments, with lengths recomputed.
     - lna_core DRC and LVS (signoff/lna_core.toml)
   * - F6
     - At ss_cold the buffer's bias leg leaves 0.132 V across xmfollow and
       xmvgsbias 0.098 V above its saturation voltage.
     - margin
     - The leg runs at about 15 uA into a 1:10 mirror with 1 um PMOS devices
       and a wider xmvgs: 0.32 V and 0.25 V of margin at ss_cold.
     - operating points at ss_cold and ss_hot (design failures, "Buffer bias
       leg short of headroom"); the crossings


Review of the output stage and the sinker's bias
------------------------------------------------

The push-pull output stage and the clamped sinker bias changed the
architecture, so they were reviewed again, by reading and with 39 simulation
runs on the extracted core, at the five corners and three crossings (ss at
1.7 V with res and MIM low at -40 and 85 C, ff at 1.7 V and 85 C). No row of
the specification failed. The findings are margins.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - Each of the eight 5.73 um drain resistors of the follower carried
       0.87 mA at tt and 1.20 mA at ff_cold (152 and 210 uA/um), above the
       100 uA/um that the PDK's notes prefer for precision poly resistors.
     - margin
     - Eighteen segments of 5.73 x 7.3 um keep about 27 ohm at no more than
       93 uA/um at ff_cold.
     - power and wake benches (buffer current), every corner
   * - B2
     - The resized VGS/R leg rang after a 2 uA, 0.5 ns kick into vgs: 248 MHz
       with a damping ratio of 0.36 at ss_cold, 0.35 at ff_cold.
     - margin
     - 0.2 pF on the leg's drive node (xcdrive). At ss_cold the kick then
       gives one undershoot and no ringing.
     - wake and startup benches, every corner; the crossings
   * - B3
     - After PD falls at ss_cold the sinker's current stays under 12 uA for
       350 ns and settles to 1% at 1.06 us, because Cc must swing about 1.8 V
       through the five IBP units. The wake row times the core current, in
       which 1% is a quarter of the sinker's.
     - margin
     - None: the wake row is met (0.75 us at ss_cold) and only the sinker's
       IIP3 gain is late, by up to 1.06 us after PD falls.
     - wake bench (sinker current printed, within 5% after 1 us)
   * - B4
     - At ff_hot IBP sits 86 mV above X, so Mp carries 1.19 times its share
       of the bias device's current per finger (1.04 at tt, 0.98 at
       ss_cold), about 90 uA more at 529 uA.
     - margin
     - None: the clamp at about 2 uA cannot follow M2's gate-source voltage
       at M2's current density, and a replica of M2 at that density would
       take the power that is left at tt. The sinker's current per corner is
       printed by the model, twotone and power benches.
     - model, twotone and power benches

Review of the drawn core, the model and the second-phase plan
-------------------------------------------------------------

The landed design was read again as netlists, benches, waveforms and the
model, and the plan for the cascoded sinker was checked with operating-point
and AC decks. The findings that the cascoded sinker answers follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G4
     - The output stage's own IIP3 referred to RFIN is 0.14 dB under the
       core's at tt and 2.75 dB under at ff_hot, so it, not the core, limits
       the IIP3 at RFOUT, and the sinker's gain at D shrinks at RFOUT.
     - hides the sinker at the output
     - The sinker's rows are taken at D, where the core alone sets them. The
       output stage's gate now takes about three quarters of D through a
       0.65 pF divider with no series resistor, and its follower is 0.165 um
       long with a 1:48 sink, so its own IIP3 referred to RFIN is held at
       +6 dBm at every corner by a row of its own.
     - stage bench, every corner (row stage_iip3); model bench, every corner:
       transistor IIP3 at D and at RFOUT with the sinker's bias on and off
       (rows iip3_transistors, sinker_gain_out, sinker_gain_d, iip3_d and
       their typical rows)
   * - G6
     - At ss_cold the core's current is within 1% 0.75 us after PD falls but
       the sinker's only at 1.06 us, and no row times the sinker.
     - the IIP3 is late after a wake
     - The wake bench times the sinker's current, read as I(Ls) - I(Ld)
       outside the drawn core, and Rb is 12 kohm (see H5).
     - wake bench, every corner (row sinker_wake, 1.0 us)
   * - H1
     - A cascode gate at a fixed offset from VDD turns the sinker off at
       ss_cold or leaves Mp in triode at ff_hot.
     - blocks the sinker
     - VCP is VDD less about 0.4 V less the source-gate voltage of a diode
       at Mpc's current density; the drop comes from the VGS/R leg's current,
       which holds it within 0.38 to 0.42 V. Mp has 0.354 to 0.409 V and
       Mpc 0.537 to 0.629 V at the five corners, and 0.359 to 0.397 V and
       0.517 to 0.642 V at the six crossings (extracted core).
     - power bench, every corner (rows sinker_headroom and
       sinker_cascode_headroom, 0.3 V); the crossings
   * - H2
     - The node between Mp and Mpc lags the sinker's current by 26 to 66
       degrees, which a larger Rph would add to.
     - risks the sinker's gain
     - Mpc is a quarter of Mp and shares its drain diffusion per unit, so PX
       carries about 63 fF of wiring. The phase split of the two IM3 currents
       at every corner was measured before Rph was chosen, and Rph was then
       removed. The phase left at ff_cold comes from the core and is recorded
       (design failures, "Sinker phase over the corners").
     - model bench, every corner, sinker's bias on and off; the phase split
       at 1.9, 2.14 and 2.4 GHz at every corner in the design failures,
       from the model bench's decks of the whole run of revision f657e2e
   * - H5
     - With PD high the sinker's gate goes to VDD, and VCP must slew 0.9 to
       1.35 V on a wake, so the sinker misses 1% at 1 us at ss_cold.
     - risks the sinker's wake row
     - VCP is pulled to VSS with PD high and its replica charges it from
       below. Rb is 12 kohm, so Rb (Cc + Cgp) is about 40 ns; a power-down
       level of VSS on the sinker's gate was tried and left it slower (design
       failures, "Sinker wake after power-down").
     - wake bench, every corner (rows sinker_wake and wake_up)

Review of the cascoded sinker
-----------------------------

The cascoded sinker as landed was read as netlists, the extracted lna_core and
the records of the design failures, and its IIP3 figures were checked with a
two-tone written for the review. These findings, and G3 from the review of
the drawn core, are answered here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G3
     - The model's P1dB comes from a class-A clip at the sink current, while
       the push-pull stage has none. At tt the transistors compress by 0.57 dB
       at -11 dBm and the model's P1dB there is about -13 dBm.
     - a datasheet figure that the transistors do not show
     - A tone stepped through the whole circuit at 2.14 GHz in 1.5 dB steps
       until its gain has fallen 1 dB gives the transistors' P1dB at every
       corner, and the model's eighth-order output clip is fitted to it. The
       core's clip at its bias current is gone.
     - model bench, every corner (row model_p1db, within 1 dB); unit tests of
       the clip fit and the sweep's stopping
   * - J1
     - The sinker's gain at D is 4.13 dB on the schematic and 5.70 dB on the
       extraction at tt, because the wiring on PX lags the sinker's current.
     - the distinguishing figure rests on routing
     - Cpx, about 140 fF from PX to VDD, is a MIM of lna_sinker, drawn above
       the sinker's ring, with six IBP units. It was sized for the best worst
       corner at D and recorded as the fourth attempt on the rows at D.
     - model bench, every corner on the extracted core (5.62 dB at D at tt),
       and once at tt on the schematic (4.66 dB), design failures, "Designed
       capacitance on PX"
   * - J2
     - ``make typical`` in a clean clone exits 2 because two rows at tt that
       stand on signoff/pending miss.
     - the first command reads as broken
     - ``make typical`` names the rows that miss but stand on signoff/pending
       as pending and exits 0 unless another row missed or a bench failed.
     - ``make typical`` in a clean clone with an empty HOME
   * - J3
     - The README said that no bias source of the kit's devices gives the
       sinker the current that ss_hot needs, but a current proportional to
       absolute temperature and a trimmed current were never tried.
     - a claim wider than the attempts
     - The README, the design failures and signoff/pending list what was
       tried and what was not.
     - reading
   * - P1
     - PD, called 1.8 V CMOS, leaves PMOS switches partly on when held high
       below VDD: past the 10 uA row at ff_hot.
     - misses a row
     - Pin tables: PD driven from VSS to VDD until lna_input is built.
     - signoff/pending, lna_input
