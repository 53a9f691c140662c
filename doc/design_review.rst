Design review
=============

The plan was reviewed twice before and during the first circuit, each time by working concrete
cases through the specification and the plan, without simulation. The first release was then
reviewed on its cells, benches and waveforms, and the plan of the quadrature variant by reading.
Each case that held is listed below with its fix and the run that covers it. Figures for each run are in ``doc/review.md``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A PMOS-input OTA cannot pull a PMOS mirror gate down to VDD - 0.5 V at 0.15 V control, so
       the V-to-I loop saturates and ICTL overshoots.
     - high
     - The OTA drives a wide NMOS gain device that is the mirror's diode leg.
     - ``vtoi_dc`` at ss_cold and ff_cold; rows pm_vtoi_low and pm_vtoi_high
   * - D2
     - At ss_cold, Vtn + abs(Vtp) exceeds the 0.8 V rail, so the swing the ring charges is not
       the rail, and band 0's top falls short.
     - high
     - Band plan made at ss_cold with a fitted V_eff, longer inverter NMOS, 4:1 starvers.
     - ``ring_tune`` (veff per band); row coverage_high at every corner
   * - D3
     - A start-up released on rail voltage lets go while I_B is still near zero.
     - high
     - Release on a copy of I_B above half its nominal value.
     - row startup at every corner; ``reg_slowramp`` (20 us ramp, outside CI)
   * - D4
     - EN restarting regulator, bias and V-to-I in sequence cannot settle in 200 ns.
     - high
     - The regulator runs whenever VDD is up; EN gates only ICTL and OUT.
     - rows settle_low and settle_high; standby current printed by ``func``
   * - D5
     - An .ac run sees the ring at its metastable DC point, with the wrong rail load.
     - medium
     - The regulator's .ac uses a starver-sized replica leg drawing the ring's mean current.
     - rows pm_reg_low and pm_reg_high; ``loopstep`` overshoot as a cross-check
   * - D6
     - Band switch resistance follows VDD and a bench with fixed B levels hides it.
     - medium
     - R_on·Cu at most 3 ps; the supply bench drives B and EN from its swept VDD.
     - ``ring_switch`` at ss_cold; rows supply_b0 and supply_b3
   * - D7
     - The supply budget gave the rail's share to the wrong block.
     - low
     - Folded into D1, with the budget split anew.
     - rows supply_b0 and supply_b3
   * - D8
     - A ring-alone characterisation misses the level shifter and the RO wire, and the model
       runs 2.7% fast.
     - medium
     - The model's characterisation loads RO as the top does.
     - row model
   * - D9
     - Phase noise from an ISF estimate alone misses the bias chain's FM noise.
     - low
     - The estimate adds the FM term of ICTL, VBN, VBP and VRING noise.
     - ``pnoise``, which prints both parts
   * - D10
     - Whole-VCO transient in CI ran to about 95 us.
     - medium
     - Shorter settling windows, tune bands side by side, short start-up and fault benches.
     - ngspice rate and simulated times in the README

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The start-up bench ramps VDD in 1 us, and the pass gate's coupling alone can carry the
       rail up. With a dead start-up branch the row would still pass, while on a slow real supply
       the regulator stays in its zero-current state.
     - high
     - A bench that starts in the zero-current state (VDD up, pass gate at VDD, rail and bias at
       0 V) and is then released, with its own row and a planted fault that removes the
       start-up branch.
     - row startup_zero; fault ``tests/faults/no_startup.patch``
   * - R2
     - No bench runs the band search with the transistor VCO, so a miscount on the real OUT or
       after a band change would go unseen.
     - medium
     - A closed-loop search bench (W = 32) at all four corners, with a row on the final code
       against the tune table.
     - not built yet; listed in ``signoff/pending`` with the band search
   * - R3
     - Settling averaged over 8 periods from 200 ns hides a slow tail: a control path 1.5% off
       at 200 ns with a 40 ns time constant reads 0.95%.
     - medium
     - The settling figure is the largest single-period error from 200 ns on; the ripple of the
       settled waveform is printed beside it.
     - rows settle_low and settle_high; the review's case as a test of the measurement

The raised rail
---------------

The plan then raised the ring rail to 1.25 x VREF. The cases below were worked through that change
before the blocks were re-sized, with the first circuit's cells and figures at hand.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The 1.0 V evidence drove the ring from an ideal 120 uA; the VCO's own ICTL at ss_cold is
       10% lower with R_V at its high corner, so band 0's top falls near 755 MHz.
     - high
     - Bands planned with each corner's own ICTL; R_V 3.4 kohm.
     - ``ring_tune`` with the corner's ICTL; ``tune`` at ss_cold and ss_hot (band 0 top, b)
   * - A2
     - Power and pnoise each searched 800 MHz by up to seven sequential runs, and tune ran every
       band with band 3's windows: far beyond the CI budget.
     - high
     - Windows sized band by band; power and pnoise interpolate a short staircase and confirm
       in one run.
     - CPU time printed by ``.ci/run``; bench times in the README
   * - A3
     - Benches compared the rail with 0.8 V or the divider's tap with VREF, so a correct 1.0 V
       rail read 25% off and a wrong divider passed.
     - high
     - Every bench compares the rail with 1.25 x V(VREF).
     - rows startup and startup_zero; fault ``tests/faults/divider_slip.patch``
   * - A4
     - At 80 mV across the pass device at 85 C its gm/g_ds falls near 4, line regulation rests on
       the OTA and the loop's crossover falls.
     - medium
     - Pass device 1.5 mm at minimum length; the OTA's tail grows with the load (below).
     - ``reg_dc``, ``reg_loop``; supply rows with the rail's move printed; settle_high
   * - A5
     - The power budget left out vtoi's R_V leg.
     - medium
     - Every leg counted; the row is 2 mW.
     - row power
   * - A6
     - Found while sizing the regulator: a fixed OTA tail fast enough for the ring's start at
       80 mV dropout (4 x I_B, 4.8 MHz crossover at ss_hot) left 57 degrees with EN low at
       ff_cold.
     - medium
     - The OTA's tail is I_B plus four times a 1/300 copy of the pass current: 26 to 30 uA at
       full load, 2 to 3 uA with EN low. The OTA itself stays a five-transistor one.
     - ``reg_loop`` with EN low and both loads at every corner; rows pm_reg_low, pm_reg_high,
       settle_high
   * - A7
     - Found when the drawn ring entered the rows: Magic's netlist writes each of 1,040 fingers
       as a device, and the rows' CPU time grew tenfold.
     - high
     - Equal fingers written as one instance with m (``layout/merge_fingers.py``), which the kit's
       model evaluates as the separate fingers.
     - ``ring_band0`` on both netlists; its tests
   * - A8
     - Found while fitting CI in its CPU budget: the bench's toggling divider flip-flop was a
       quarter of the transistors that every step of every run evaluates, though OUT drives only
       its first clock inverter.
     - medium
     - OUT loads the flip-flop's clock pin as the cell draws it (``benches/divider_clock.inc``: its
       two clock inverters and the gates of the eight pass devices they drive), on its own supply.
       The level shifter's and the ring's own benches keep the whole flip-flop.
     - ``tune`` at tt and ss_cold, ``func``, ``supply``, ``settle`` before and after (design notes,
       Benches)

Review of the first release
---------------------------

The whole VCO met every locked row at four corners and eight samples. Its cells, benches, layout,
logic and waveforms were then read case by case, and the ring's impulse sensitivity was measured
once by charge injection. Figures for each run are in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An off band capacitor's lower plate floats. At tt (band 2, B0 off) the U plates swing from
       -0.19 to +0.60 V around 0.205 V, so the switch's drain junction conducts on each swing,
       band 0 at ss_cold reads 0.6 to 0.8% apart between two starts, and a band change drifts
       for a leakage time constant.
     - high
     - Each lower plate is held by a high-value path, gated off while its band is on, at a level
       that keeps the switch's junction reversed.
     - ``plates`` bench (two starts at ss_cold, band changes while running); DRC, LVS and every
       row on the new extraction
   * - P2
     - The waveform-derived ISF halves dphi/dq at the edges (normalised by half the swing against
       q_max from the whole swing) and a floor sets it in the flat parts; the two errors offset
       at tt, so the phase-noise figure passes for the wrong reason.
     - medium
     - The ISF is measured by charge injection in the running VCO.
     - ``pnoise``; its tests in ``tests/test_pnoise.py``
   * - P3
     - ``make`` in a fresh clone stops before its first simulation: the extraction it simulates
       was never built.
     - high
     - The typical target builds both layouts and the ring's extraction first.
     - ``tests/test_make.py`` on a fresh copy of the tracked files; ``make`` in a fresh clone
   * - P4
     - At W = 32 the closed-loop search's target sits 0.59 of a count from the midpoint of two
       bands at tt; a model bench with random start phases ended one band off in 172 of 400
       searches.
     - medium
     - A target that the search can resolve at every corner.
     - ``search`` (row closed_loop_search): the target at least 1.5 counts from every midpoint;
       ``logic_sim``: searches from random start phases at that margin
   * - P5
     - The model switches band and control at once, so a search that ignores its settling time
       passes the logic bench.
     - medium
     - The model settles with the transistors' time constants.
     - ``tune`` writes tau_ctrl_ns and tau_band_ns at each corner; ``logic_sim`` checks each
       window opens settled; the faults ``search_settle_short`` and ``search_settle_first_only``;
       ``make mutants``
   * - P6
     - The documents say C is the MIM, but MIM is 0 to 47% of each node's capacitance, V_eff is
       0.38 to 0.82 V and not the rail, T0 is 58% of band 0's top period, and the PMOS starvers
       keep about 95 mV at mid-rise against a saturation voltage near 150 mV.
     - medium
     - The documents state the law with its measured terms; the tune bench prints the MIM share
       and the starver's margin at mid-edge.
     - ``tune`` at every corner; README and datasheet
   * - P7
     - Checks lag the design: ``make crossings`` ran a ring without wiring, the ring's own rows
       sat about a schematic figure that no longer existed, and the rule script's tests broke 3
       of its 11 wide-line rules.
     - medium
     - Crossings on the extracted ring; the ring's rows about today's schematic in bands 0 and 3;
       a breaking case for every rule.
     - ``make crossings``; ``signoff/ring.toml``; ``tests/test_rules.py``
   * - P8
     - CI at 158 to 182 CPU-minutes against 180, and OUT loaded by one clock pin where it drives
       two and a wire in use; duty 0.19 point inside its stretch limit at ss_hot.
     - medium
     - Budgets per configuration; OUT loaded as in use.
     - ``benches/out_load.inc`` in every bench, the duty row (49.5 to 49.7% in the full run of
       416051d); the CI budget open: 173.2 CPU-minutes for hagvco in that run, in
       ``signoff/pending`` (ci_budget)

Third round: the quadrature variant
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - In common mode the four-stage differential ring is four inverters, so with the latch
       weaker than the main inverter a start with every stage's sides equal stays latched.
     - high
     - EN low holds stage 1's sides apart.
     - open: the variant is not built yet (``signoff/pending``)
   * - Q2
     - The latch opposes each edge, so the quadrature ring draws 2.4 to 3.2 times the
       single-ended ring's current at equal C and frequency.
     - high
     - The ring is characterised alone at ss_cold first; power row 4.5 mW; regulator sized at
       1.08 V.
     - open: the variant is not built yet
   * - Q3
     - At the single-ended VCO's costs the variant's rows need about 61 CPU-minutes.
     - medium
     - Three corners, each row at the corners that set it, 50 CPU-minutes.
     - open: the variant is not built yet
   * - Q4
     - The schematic's stages are identical slices, so the corner quadrature error is near zero
       whatever the design.
     - medium
     - Mismatch of the level shifters' inputs in the mismatch row; the documents say what the
       corner figure can see.
     - open: the variant is not built yet
   * - Q5
     - A reference run without the injection pulses' breakpoints takes other time steps, an
       error of one sign at every phase that feeds Gamma_dc.
     - medium
     - A zero-amplitude pulse train as the reference, and the half difference of +dq and -dq
       runs.
     - ``pnoise`` (linearity and floor figures)
