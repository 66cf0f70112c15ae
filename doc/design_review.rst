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
     - sp bench (s11_max, every corner); twotone bench (iip3_dbm and
       iip3_nosinker_dbm, every corner)
   * - R2
     - vg leads vgs by 25 to 45 degrees, so the cancellation is limited, and
       the plan claimed that the sinker lowers the IM3 fed back by Ls.
     - risks IIP3 stretch and row
     - Rph is kept but small (about 15 ohm): at 160 ohm it formed a pole near
       2.6 GHz with the sinker's gate and cost more IM3 current than its lag
       gained in phase. The claim about Ls is dropped.
     - twotone bench with and without the sinker's bias, every corner
   * - R3
     - At ss_cold a constant-gm buffer current falls to 3 mA and the
       follower's IM3 pulls the total under -8 dBm.
     - risks IIP3 row
     - The buffer current comes from a VGS/R leg: 5.37 mA or more at every
       corner, 6.24 mA at tt. The follower still limits the IIP3 (an OIP3 of
       about +13.5 dBm at 6 mA in a buffer-only two-tone run outside CI), so
       S21 is held near 14 dB.
     - project row buffer_after_wake; project row iip3_transistors; a
       buffer-only two-tone and the model's follower fit come with the model
   * - R4
     - With R1 of 10 kohm and Cc left out, the wake-up at ss_cold with res and
       MIM high takes 1.01 us plus the reference.
     - blocks wake_up
     - R1 about 4 kohm, Cin 4 pF, Rb (Cc + Cgp) about 20 ns, and a start-up
       kick coupled from the PD edge.
     - wake bench, every corner (0.665 us at ss_cold)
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
       recorded at 8 ps with reltol 1e-5, and a 3:1 IM3 slope is checked
       between two levels 5 dB apart.
     - unit test of the IIP3 extraction on a synthesized cubic; slope check in
       every twotone run
   * - R8
     - The mismatch rows cannot fail, and the sinker's current, which matching
       sets most, is not sampled.
     - risks IIP3 under mismatch
     - The power bench prints the core and sinker currents of every sample:
       4.5% and 4.8% sigma over 20 samples at tt.
     - power bench with 20 samples; the IIP3 spread over 20 samples comes
       with the model
   * - S1
     - After a power-down the core returns but a self-biased buffer leg or the
       sinker could stay off, and no bench would see it.
     - risks the output after every power-down
     - The VGS/R leg takes its bias from the reference, so it has no stuck
       state of its own. The wake bench fails unless the buffer and sinker
       currents are within 5% of their first PD-low values 1 us after the
       second falling edge of PD.
     - wake bench, every corner; project row buffer_after_wake
