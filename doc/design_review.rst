Design review
=============

The review of the plan found the faults below, each with a failing case, before design work
began, and a second review of the plan added four more (10 to 13). Each finding is held to a test
or a recorded run. Figures quoted here come from the schematic with the SCR model, at the corner
named, from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 34 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - String spreading resistance against pad capacitance: at 1.33 A the string diodes carry ohms,
       not hundredths, and the pad passes 7 V at ss_cold.
     - blocking
     - Every diode, and the SCR's anode and cathode stripes, has a spreading estimate of
       70 ohm um over its drawn perimeter in ``druvane_clamp`` (rpar_d1, rpar_d2, rpar_up,
       rpar_dn, rpar_anode, rpar_cathode). d1 has 420 um and d2 840 um of perimeter. The peak is
       5.22 V at tt and 5.37 V at ss_cold, and the pad capacitance 175 fF at ss_cold. With every
       estimate doubled the peak is 5.72 V, which is listed as open.
     - hbm and pad_cap rows; ``make spread-sweep``
   * - 2
     - HBM tail: the SCR releases with tens of volts left on the HBM capacitor and a detector that
       cannot fire again, so the pad heads for 8 to 10 V.
     - blocking
     - The SCR's well ties are 90 um from its emitters, so it holds down to about 1 mA. It releases
       at 0.82 mA at tt with 4 V left on the source, and the tail peaks at 3.8 V (4.35 V at
       ss_cold). A detector that
       fires again was tried and dropped (see the design notes). The low holding current costs the
       holding row, which is listed as open.
     - hbm row over the whole discharge (release_ma, tail_peak_v)
   * - 3
     - Overshoot before the SCR latches: the rail and the trigger paths alone carry the pad until
       the SCR latches.
     - blocking
     - The rail load is 100 pF. The SCR's anode and cathode are 1.0 um apart, near the kit's minimum
       for 5 V diffusion (0.33 um of N-well around the P+ and 0.34 um from the N-well to the N+),
       which cuts the transit times. The SCR is 150 um wide and both trigger devices are 240 um. The model's
       own test latches it with 1.33 A arriving in 2 ns.
     - hbm at ss_cold; model test latch check
   * - 4
     - Turn-on against the temperature window: the clamp's sustained on-voltage at 34 mA lies near
       3.3 V, so the pad may not stay below 3.3 V once the trigger stops.
     - blocking as first planned
     - below_3v3_ns times the collapse of the pad voltage and requires 50 ns below 3.3 V. The pad
       never passes 3.3 V at any corner. on_time_ns and pad_1us_v are printed, and pad_1us_v is
       3.29 V at ss_cold, 10 mV below 3.3 V, as the datasheet states.
     - turn_on row (on_time_ns, pad_1us_v)
   * - 5
     - Vertical PNP of each P+/N-well string diode over the grounded substrate: the string is a
       Darlington, and the release current at the pad grows by its gain.
     - serious
     - Confirmed and not fixed. With each string junction as the kit's vertical pnp the release
       current at the pad rises from 0.82 mA to 32 mA and the pad is left at 8.7 V at tt. The
       gated benches still omit the pnps, and the case is listed as open.
     - ``make pnp-run``
   * - 6
     - Main-function figure: a share of the pad current reads failures that do not matter.
     - serious
     - clamp_function rows judge the smaller of the two collector currents at the pad current's
       peak: 1247 mA at tt.
     - clamp_function_tt, clamp_function
   * - 7
     - Displacement current in the trigger figure: a drain capacitance passes charge through nt on
       the first edges and reads as a trigger current.
     - serious
     - The trigger current is averaged over a sliding 10 ns window by ``benches/waveform.py``,
       which has tests with known pulses and broken input.
     - false-trigger rows; ``tests/test_waveform.py``
   * - 8
     - d_up spreading and m_source at ss_cold leave no margin in the trigger-assisted path.
     - serious
     - d_up carries its spreading estimate, and m_source is 240 um wide. The pad peaks at 3.28 V in
       the turn-on step at ss_cold.
     - turn_on at ss_cold
   * - 9
     - Quiescent current read too soon after a pad edge, while the floating string still charges.
     - minor
     - Each pad level is held for 20 us and the last 1 us is averaged: 4.5 nA at tt.
     - quiescent row
   * - 10
     - Gated benches omit the string's vertical PNPs, so the macro can ship failing the tail.
     - serious
     - Still open, as finding 5. The gated benches carry only the N-well to substrate junction of
       each string well (the kit's pnp with emitter and base tied), which anchors those nodes.
     - ``make pnp-run``; listed in ``signoff/pending``
   * - 11
     - The hbm bench with 7.5 uH delivers 1.22 A with an 8.6 ns rise, not 1.33 A, and hides the
       overshoot of a 2 ns edge.
     - serious
     - hbm uses 1.5 uH (2 ns rise) and a 2.06 kV charge so that 1.33 A peaks in the pad
       (ipeak_ma prints it).
     - hbm row
   * - 12
     - pad_toggle starts with the pad high and drops the first period, so it skips the edge that
       charges the floating string.
     - serious
     - pad_toggle starts from the operating point with the pad low and vdd at 1.98 V, and both
       currents are measured from the first rising edge.
     - false_trigger_data rows
   * - 13
     - The real-number model's trigger-state and false-trigger outputs are neither defined nor
       checked.
     - serious
     - The model is not built yet. The rule (100 uA trigger and 1 mA SCR limits at a powered vdd,
       compared with the transistors on a firing and a quiet ramp) is in its pending row.
     - listed in ``signoff/pending``
