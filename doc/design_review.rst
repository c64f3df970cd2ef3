Design review
=============

The plan was reviewed before design work began (findings 1 to 9), and a second review of the plan
added four more (10 to 13). The first circuit was then reviewed as built, with its benches rerun
(14 to 21), and the revised plan was reviewed once more (22 to 26) and run with stand-ins (27 to
30). The drawn core was reviewed with its extraction (31 to 37), and the figures of rows 1, 27 and
31 to 37 come from the extracted core where they say so. The real-number model was reviewed with
its bench (38 to 40). The drawn core was reviewed again against every zap mode and the whole
1.33 A (41 to 45, 47 and 54 to 56); rows 46 and 48 to 53 belong to the rail clamp and the model's
next revision, which are listed in ``signoff/pending``. Each finding is held to a test or a
recorded run, but 56 to turn_on runs on the extracted core that no make target repeats. Figures
quoted here come from the schematic with the SCR model and the estimates of ``druvane_clamp``, at
the corner named, from the runs named in the last column. "Both configurations" means
``signoff/druvane.toml`` and ``signoff/druvane_pnp.toml``, which splits in the vertical PNPs of the
P+/N-well diodes.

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
     - Every diode has a spreading estimate of 70 ohm um over its drawn perimeter in
       ``druvane_clamp``, and the SCR's stripes the same rule on their facing edge. d1 has 168 um
       and d2 840 um of perimeter. On the extracted core the peak is 5.23 V and the pad
       capacitance 247.4 fF at ss_cold. With every estimate doubled, the drawn metal among them,
       the peak is 6.06 V, above the limit (``make estimate-sweep``), which is listed in
       ``signoff/pending``.
     - hbm and pad_cap rows; ``make estimate-sweep``
   * - 2
     - HBM tail: the SCR releases with tens of volts left on the HBM capacitor and a detector that
       cannot fire again, so the pad heads for 8 to 10 V.
     - blocking
     - The hold keeps the trigger on for 2.2 to 2.6 us, past ten time constants of the HBM
       network, so the source is spent before the clamp lets go. The tail peaks at 3.32 V at
       ss_cold and 3.36 V with the PNPs.
     - hbm row over the whole discharge (release_ma, tail_peak_v, hold_us)
   * - 3
     - Overshoot before the SCR latches: the rail and the trigger paths alone carry the pad until
       the SCR latches.
     - blocking
     - The rows assume a 100 pF rail load, and the recorded sweep holds the peak within the row
       from 2 pF to 10 nF. The SCR's anode and cathode are 1.0 um apart, near the kit's minimum
       for 5 V diffusion, which cuts the transit times. See also finding 27.
     - hbm at ss_cold; ``make rail-sweep``; model test latch check
   * - 4
     - Turn-on against the temperature window: the clamp's sustained on-voltage at 34 mA lies near
       3.3 V, so the pad may not stay below 3.3 V once the trigger stops.
     - blocking as first planned
     - below_3v3_ns times the collapse of the pad voltage and requires 50 ns below 3.3 V. The pad
       never passes 3.3 V at any corner, and the hold keeps the trigger on for the whole 1 us of
       the step. The reading "below 3.3 V for the rest of a held step" is stated in the datasheet.
     - turn_on row (on_time_ns, pad_1us_v)
   * - 5
     - Vertical PNP of each P+/N-well string diode over the grounded substrate: the string is a
       Darlington, and the release current at the pad grows by its gain.
     - serious
     - Judged in its own configuration at every corner (finding 14). The hold removes the tail's
       dependence on the release current.
     - ``signoff/druvane_pnp.toml``; ``make pnp-units``
   * - 6
     - Main-function figure: a share of the pad current reads failures that do not matter.
     - serious
     - clamp_function rows judge the smaller of the two collector currents at the pad current's
       peak: 1043 mA at ss_cold, 919 mA with the PNPs.
     - clamp_function_tt, clamp_function
   * - 7
     - Displacement current in the trigger figure: a drain capacitance passes charge through nt on
       the first edges and reads as a trigger current.
     - serious
     - The trigger current is averaged over a sliding 10 ns window by ``benches/waveform.py``,
       which has tests with known pulses, cancelling pulses and broken input.
     - false-trigger rows; ``tests/test_waveform.py``
   * - 8
     - d_up spreading and m_source at ss_cold leave no margin in the trigger-assisted path.
     - serious
     - d_up carries its spreading estimate. The turn-on step never takes the pad past 3.3 V, and
       the pad sits at 3.10 V at 1 us at ss_cold with the trigger on.
     - turn_on at ss_cold
   * - 9
     - Quiescent current read too soon after a pad edge, while the floating string still charges.
     - minor
     - Each pad level is held for 20 us and the last 1 us is averaged: 107 nA at tt, of which
       90 nA is the VDD bleed of finding 25.
     - quiescent row
   * - 10
     - Gated benches omit the string's vertical PNPs, so the macro can ship failing the tail.
     - serious
     - As finding 14.
     - ``signoff/druvane_pnp.toml``
   * - 11
     - The hbm bench with 7.5 uH delivers 1.22 A with an 8.6 ns rise, not 1.33 A, and hides the
       overshoot of a 2 ns edge.
     - serious
     - hbm uses 1.5 uH (2 ns rise) and a 2.06 kV charge so that 1.33 A peaks in the pad
       (ipeak_ma prints it). The tester is one file, ``benches/hbm_tester.sp``, that every HBM
       deck includes.
     - hbm row
   * - 12
     - pad_toggle starts with the pad high and drops the first period, so it skips the edge that
       charges the floating string.
     - serious
     - pad_toggle starts from the operating point with the pad low and VDD at 1.98 V, and both
       currents are measured from the first rising edge.
     - false_trigger_data rows
   * - 13
     - The real-number model's trigger-state and false-trigger outputs are neither defined nor
       checked.
     - serious
     - The model asserts trigger while the fired rail gives at least 100 uA of trigger current, and
       false_trigger with VDD powered while trigger is asserted or the SCR path carries more than
       1 mA. The model bench drives the model and the transistors with a firing ramp (0 to
       1.98 V in 50 ns) and a quiet one (1 us) and counts the ramps on which either output
       disagrees.
     - row model_states, both configurations
   * - 14
     - The gated benches omit the vertical PNPs of the P+/N-well diodes: with them the first
       circuit released at 32.7 mA at the pad and left the pad near 9 V at ss_cold.
     - blocking
     - ``signoff/druvane_pnp.toml`` runs every bench and row with each junction of d1, d2 and d_up
       split once (``cells/pnp``). With the PNPs the peak is 5.01 V, holding 2.72 V at 105 C, the
       tail 3.36 V and the pad capacitance 194 fF at worst.
     - both configurations at every corner; ``make pnp-units``
   * - 15
     - Holding voltage against the HBM tail: a far well tie passes the tail and fails holding, a
       near one the reverse, and a kicked clamp at a powered 1.98 V pad stays latched.
     - blocking
     - The hold carries the discharge, so the tail no longer depends on the holding current, and
       m_tie (96/0.5 um) ties the P-well to VSS while the trigger is off. Holding is 2.69 V at
       105 C, and the kicked SCR carries 1.6 nA 1 us after the kick at ss and ff, 105 C.
     - holding_hot and latchup rows in both configurations; hbm tail
   * - 16
     - The hbm deck's 0.5 ns maximum step cuts the top off the pre-latch peak.
     - serious
     - The tester adds 2.5 ps breakpoints over the first 40 ns and sets reltol to 1e-4, so the
       peak is resolved while the 8 us tail runs at a coarse step. Halving the grid moves the
       peak by 4 mV at most.
     - hbm at every corner; ``make step-check``
   * - 17
     - The SCR stripe estimate counts both edges of each stripe.
     - serious
     - rpar_anode and rpar_cathode take 70 ohm um over the 600 um facing edge, 0.117 ohm each.
     - hbm at ss_cold; ``make estimate-sweep``
   * - 18
     - The SCR's P-well resistance is the sheet figure of an isolated P-well, though its P-well is
       the substrate that every VSS tap contacts.
     - serious
     - rpw is a spreading estimate to the VSS tap stripe 10 um from the cathode, 7.8 ohm, stated
       beside the instance. The model takes it as an instance parameter. It moves the peak more
       than any other estimate (5.22 V at half, 4.94 V at twice, ss_cold).
     - ``make estimate-sweep`` (est_pw at half and twice)
   * - 19
     - The SCR model's own test runs another geometry, and its latch check times avalanche.
     - serious
     - The model test runs the overview paper's geometry and the clamp's geometry, read from
       ``druvane_clamp``, checks the latch with and without trigger drive, and bounds leakage at
       every temperature.
     - ``make model-test``
   * - 20
     - The holding figure can be taken with the trigger on.
     - serious
     - The holding bench prints the trigger current at the holding point (0.03 to 0.05 uA) and
       fails hold_v when it exceeds 100 uA.
     - holding_hot; ``tests/test_figures.py``
   * - 21
     - The sustained on-voltage of the turn-on step lies above 3.3 V at ss_cold once the trigger
       stops.
     - minor
     - The hold keeps the trigger on through the held step, and pad_1us_v is 3.10 V at ss_cold.
       It is printed and stated in the datasheet.
     - turn_on (pad_1us_v)
   * - 22
     - A hold released by the rail's level lets go near 0.1 A, with 50 to 80 V left on the HBM
       capacitor.
     - blocking
     - The hold is a timer set by the rising edge of ngate through a 20 ns differentiator. It
       charges a 2 pF timer to the rail and lets go when the timer falls through the hold
       device's threshold, whatever the rail. It cannot be set again while ngate stays high.
       It lets go after 2.2 to 2.6 us in the HBM run and 1.75 to 2.96 us over the crossings.
     - hbm in both configurations (hold_us); hold_time_fast and hold_time_slow rows
   * - 23
     - The holding bench latches below the untriggered release current, so its figure is read
       with the trigger on, or never.
     - serious
     - The bench latches at 0.5 A, waits 8 us until the hold has let go, ramps down at 25 mA/us,
       and prints the pad, SCR and trigger currents at the holding point (about 88 mA at the
       pad, 100 mA with the PNPs).
     - holding_hot
   * - 24
     - PNPs added beside the whole diodes count each emitter and well junction twice.
     - blocking
     - The PNP configuration replaces each diode by as many kit PNP units as fit in its drawn P+
       and a diode for the sidewall and area left over, with no separate well junction. The
       count is written beside each split. Pad capacitance is 194 fF at ss_cold.
     - pad_cap in both configurations
   * - 25
     - A second zap finds the rail charged and det at VDD, so the driver fires later.
     - serious
     - A 20 Mohm bleed (``druvane_bleed``, 90 nA at 1.8 V) empties the rail in about 10 ms. Zaps
       a second apart peak within 7 mV of each other. Zaps 20 us apart still rise 0.66 V at
       ss_cold, which is listed.
     - ``make second-zap``
   * - 26
     - The SCR's budget line omits its stripes.
     - serious
     - The SCR is 600 um wide, so its stripes carry 0.23 ohm together, and the latched pad sits at
       4.48 V at 1.33 A at ss_cold.
     - hbm at ss_cold
   * - 27
     - The overshoot, not the latched voltage, sets the peak: ngate rose about 0.8 ns after the
       pad.
     - serious
     - A 480 um bypass pfet lifts ngate from det as the rail rises, and the sink is 600 um. With
       an ideal driver the 240 um sink peaked at 5.31 V, so the sink set the floor. The peak is
       5.06 V at ss_cold on the schematic, inside the 5.2 V target. On the extracted core, with
       the smaller d1 and d_up of finding 31, it is 5.21 V (5.09 V with the PNPs, schematic).
     - hbm at ss_cold in both configurations
   * - 28
     - The hold must keep m_sink on with the rail near 1 V, because m_source drains the rail late
       in the tail.
     - serious
     - The hold pulls det to VSS through an nfet gated by its own timer, so det stays low however
       far the rail falls, and the driver holds ngate at the rail. In the HBM run the rail falls
       to 0.6 to 1 V while the hold is on.
     - hbm in both configurations
   * - 29
     - m_tie's current out of pt reads as trigger current.
     - serious
     - The trigger figure counts current into pt and out of nt only, floored at zero, with tests
       of both signs on both taps.
     - holding; false-trigger rows; ``tests/test_figures.py``, ``tests/test_waveform.py``
   * - 30
     - The holding bench drives a released clamp to 11.6 V.
     - minor
     - The bench's current source has a compliance of a diode above 4 V, so a released clamp is
       held below about 4.8 V.
     - holding
   * - 31
     - The diodes' straps overlap their own other terminal, and the extracted coupling sits in
       parallel with d1, d_up and d_dn, straight on the pad (394 fF at ss_cold).
     - blocking
     - Comb straps with no overlap between a diode's terminals, d1 cut to 12 stripes and d_up to
       5, and d_dn's strap redrawn. 215 fF at ss_cold on the extracted core. The design notes
       give the three steps.
     - pad_cap row on the extracted core
   * - 32
     - Magic writes the diode stripes without ``rs_int=0``, so the kit's default returns and the
       operating point of the string's nodes fails.
     - serious
     - The clamp is signed off on Magic's netlist with ``rs_int=0`` added to each junction diode
       (``layout/junction_rs.py``, the ``extracted`` key of ``signoff/druvane.toml``). The core's
       own configuration runs on Magic's netlist as written.
     - every row of ``signoff/druvane.toml``; ``signoff/druvane_core.toml``
   * - 33
     - The estimated wire loads (``cwire_*``) were 5 to 20 fF per net, but the drawn gate lines
       carry 130 to 300 fF and det 136 fF.
     - serious
     - The estimates left the schematic and the extraction carries the wiring (1.8 pF over the
       core, 1.45 pF of it to the supply nets). The peak rose from 5.06 to 5.13 V at ss_cold before
       the diode cuts, and the hold from 2.57 to 2.84 us, also from the resistor bars' heads.
     - hbm and hold rows on the extracted core
   * - 34
     - The string's wells are junctions to the substrate that the extraction does not hold as
       devices.
     - minor
     - Magic carries the wells' area capacitance. Their forward conduction would matter only
       for a well pulled below VSS, which no PS-mode bench does. The PNP configuration keeps
       them as the units' base to collector junctions.
     - pad_cap; ``signoff/druvane_pnp.toml``
   * - 35
     - A layout slip on the trigger line, such as a missing via, leaves the sink's gate apart
       from the driver.
     - serious
     - LVS of the drawn core catches it. A planted patch removes the via2 on ngate.
     - ``tests/faults/ngate_via_missing.patch`` in ``signoff/druvane_core.toml``
   * - 36
     - The string's comb fingers carry 84 to 157 mA per um of metal 1 at their roots during the
       1.33 A pulse, and d_dn's plate 169 mA per um in NS mode. The kit gives only DC limits.
     - serious
     - Not fixed. Wider fingers add coupling onto the pad, which the pad capacitance row cannot
       take. Stated in the datasheet's limitations, to be judged against the fab's pulsed
       current data.
     - none in CI; the figures are in the comments of ``layout/druvane_core.tcl``
   * - 37
     - The timer capacitor (31 x 31 um) is above the MIM generator's 30 um side.
     - minor
     - Two 22 x 22 um units, the detector's own unit, 1.97 pF in place of 1.95 pF.
     - hold rows
   * - 38
     - The model's turn-on, fitted on pulses with a 10 ns rise, puts the hbm peak 7% below the
       transistors on the drawn core, and fitted on every sample of the turn-on window, 13.4% above
       them with the PNPs.
     - serious
     - Q_ON is taken from pulses with a 1 ns rise, on the rising share of the clamp current
       alone. The peak then agrees within 2% at every corner.
     - row model_agreement, both configurations
   * - 39
     - A model that the chip team runs in place of the transistors can pass a power-up that the
       transistors fail, if its own hbm peak or its trigger state drifts from theirs.
     - serious
     - Every parameter is taken again at each corner in CI, the model's own hbm peak is held to
       the 5.5 V limit, and its states are compared on two ramps.
     - rows model_peak_pad and model_states
   * - 40
     - A slip in a block that the model characterises must move the model, not only the
       transistors.
     - serious
     - A planted patch drops a zero of the trigger sink's width. The model's Q_ON rises from
       about 20 pC to 60 to 83 pC and its hbm peak to 6.6 to 7.1 V, within 4% of the
       transistors, and the model's peak row fails at every corner.
     - ``tests/faults/sink_width_typo.patch`` in ``signoff/druvane_pnp.toml``, row
       model_peak_pad
   * - 41
     - d_up was drawn for 100 mA, yet it carries 0.64 A in the PS case at ss_cold, 1.33 A with
       5 nF on VDD, and all 1.33 A on a powered chip and in PD mode, on combs of metal 1 alone.
     - blocking
     - d_up is 8 stripes of 8.75 um, 140 um of long edges (9.5 mA/um at 1.33 A), each stripe
       fed from a met4 and met5 plate of 140 via4 through two zones of stacked cuts, each tap on
       met1 and met2 with met3 at its root, and a riser of 140 via4 into the vdd bus. hbm prints
       its figures again with 5 nF on VDD, and hbm_pd and hbm_powered load it whole.
     - rows junction, metal and cuts of d_up in hbm_pd, hbm_powered and hbm at 5 nF
   * - 42
     - d1's fingers dropped to metal 1 alone at 145 to 157 mA per um, about 260 to 460 K of
       adiabatic rise at 2 kV.
     - serious
     - d1's taps (n1) carry met1 and met2 fingers with met3 at their roots, the pad side rises
       to its own plate, and every metal run of every path is held to 150 K from the corner's
       temperature with the kit's temperature coefficients (142 K at ff_hot at most). Levels
       above 2 kV print their rise in the recorded level scan.
     - rows metal of every path; ``make level-scan``
   * - 43
     - d_dn carried a whole NS discharge at 26.7 mA per um of its 50 um junction, with 18 to
       23 mA per via.
     - blocking
     - d_dn is 8 stripes of 8.6 um, 137.6 um of long edges (9.7 mA/um at 1.34 A), with at least
       140 cuts on every cut layer of both sides. The pad capacitance allowed no more than the
       budget needs.
     - row peak_pad_ns and the rows of d_dn in hbm_ns; ``tests/faults/rail_via2_one_row.patch``,
       caught by cuts_d_dn
   * - 44
     - The pad capacitance row was easier than silicon: one nominal extraction at every corner,
       and a pad route estimate that did not match its own resistance estimate.
     - serious
     - The pad route is one stated route (80 um of met5, 20 um wide) that gives both its
       resistance and its capacitance. The core is also extracted in Magic's high-capacitance
       style and judged at ss_cold in its own configuration: 261.7 fF against 250 fF after three
       recorded attempts, listed out of reach. The locked row reads 247.4 fF on the nominal
       extraction.
     - row pad_cap; row pad_cap_hrhc in ``signoff/druvane_hrhc.toml``
   * - 45
     - The drawn metal's resistance was in no row, since the extraction is capacitance only.
     - serious
     - Each path's estimate in ``druvane_clamp`` carries the drawn metal from the layout's tally
       as the kit's met3 model, and the silicon's spreading with the mobility's temperature law,
       so the hot corner is judged at its own ohms.
     - every hbm row; ``make estimate-sweep``
   * - 47
     - A fast pulse can charge the floating VDD through d_up past the core's gate rating.
     - serious
     - Every hbm deck prints the largest gate-source, gate-drain and drain-source voltage of any
       core MOS, held to 5.5 V. Without a rail clamp the 1 ns pulse reaches about 4.3 V at
       ss_cold; the rail clamp that bounds it for faster events is listed as not built.
     - rows device_voltage of hbm, hbm_fast, hbm_ns, hbm_pd and hbm_powered
   * - 54
     - The pad-capacitance budget mixed two configurations, and the PNP configuration's pad row
       checked no wiring.
     - serious
     - The budget is taken from one extraction: at high capacitance the core's pad nets carry
       about 126 fF against 75 fF, the devices about 116 fF against 125 fF, and the route
       21.5 fF against 40 fF. The PNP configuration carries the drawn core's pad-net wiring from
       the high-capacitance extraction as stated capacitors.
     - row pad_cap in both configurations
   * - 55
     - The junction budget was derated the wrong way, and a diode at 12.7 mA per um of drawn
       perimeter would have passed.
     - serious
     - The budget is 10 mA per um of conducting perimeter, the long edges that face a tap. The
       datasheet gives each diode's HBM level at that figure and at half of it. No source for
       the figure was read here, so it stands as the design's budget, listed in
       ``signoff/pending``.
     - rows junction of every path
   * - 56
     - At 5 nF on the fast, cold crossing the detector misses the turn-on step, and a held step
       lifts the pad past 3.3 V.
     - minor
     - None; the datasheet states the range.
     - turn_on runs, outside the recorded targets
