Design review
=============

The plan was reviewed before design work began, and a second review of the plan and the
specification added four more cases. Each failing case below was worked through the plan, and
the table gives its severity, the fix that is in the design, and the test or run that covers it
with the result it gave. Rows 1 to 18 give the results of the ``signoff run
signoff/ticquad.toml`` inside ``.ci/run`` on a clean clone of commit 3fc1cd6, on 2026-12-22, and
rows 19 to 26, the repairs found when the first circuit was read, those of the same run on commit
7fa9011, on 2026-12-23, on the schematic, unless another run is named. The macro's benches
have run on the extracted core since commit 3534810. Rows 27 and 28, the repairs found when the
drawn core was read, give the same run on commit dc0e16f, on 2026-12-24, whose figures the
README gives too. Rows 29 and 30 were found when the behavioural model was built, and give the
runs named in them. Rows 31 to 33 were found while the CI time was cut, and give the same run on
commit 43d8738, on 2026-12-24, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - 1
     - high
     - Coupling into the gate node adds almost no phase, so both quadrature modes have nearly
       equal loop gain and a kick can start the Q-leading mode.
     - Coupling into the Colpitts source nodes, with C2 equal to C1 so that those nodes stay
       resistive enough for the lead.
     - quad, started in the Q-leading mode, rows quadrature and quadrature_mismatch: I leads Q by
       88.1 to 91.4 deg at every corner and tuning end. With C2 at twice C1 the Q-leading mode
       held for 200 ns at ss_cold (design notes).
   * - 2
     - high
     - Varactor mismatch at a weak coupling gives 5 to 10 deg of quadrature error for the worst
       of 16 samples.
     - Coupling strength near 1 (0.8 pF per path), 2 nH inductor, every tank load on all four
       nodes.
     - quadrature_mismatch, 16 seeds at VTUNE 0 and 1.8 V: 88.1 to 90.8 deg.
   * - 3
     - high
     - A root-sum-square quadrature budget hides systematic errors that keep their sign.
     - Systematic 1.0 deg added linearly, random held to 1.7 deg sigma.
     - quadrature_mismatch as above. The buffer alone measured 0.81 deg sigma per buffer at
       ss_cold in a block run, at its 0.8 deg budget.
   * - 4
     - high
     - A cascoded tail and a diode-connected nfet leave too little headroom for the swing at
       ss_cold.
     - Single long-channel tail at about 0.25 V, 0.1 V source resistor, nfet gate from a
       res_high_po divider, buffers that square 0.4 Vpp.
     - swing row: at least 1.67 Vpp at the mixer gates at every corner.
   * - 5
     - medium
     - 2.5 mA per core would drive far more swing than the headroom allows.
     - Core current set for the voltage-limited swing: about 2.4 mA per core gives 0.76 to
       1.12 Vpp across each tank at the four corners.
     - active_power 13.97 mW at tt; phase_noise estimate at most -110.8 dBc/Hz (ff_hot).
   * - 6
     - high
     - A kick at bias release decays before the tail has gain, so start-up rests on the bias ramp
       and integration error.
     - The wake bench kicks sqrt(kT C) charge once the tail is within 2% (45 ns after EN, 60 ns
       with IREF late), at reltol 1e-4.
     - wake: 176.6 to 201.6 ns. The kick-scaling run (make kick-scaling, runs/kick_scaling.txt)
       moved wake_ns by 0 ns, not by the expected 21 ns: the bias release leaves about 1 mV
       across the tank, which starts the oscillation before the kick (design notes). Still open.
   * - 7
     - high
     - With the bias released after the synchroniser, the clock grid leaves almost no slack.
     - bias_en straight from EN, fast charge until two cycles past the synchronised BIAS_OK.
     - wake, first wake-up with EN 1 ns after a REFCLK edge: READY 174.6 ns after EN at tt.
   * - 8
     - high
     - The detector filter and the comparator latch keep their state through power-down, so a
       second wake-up raises READY with no oscillation.
     - Power-down discharges RECT and THR and resets the latch to det = 0; the sequencer clears
       while EN is low.
     - wake, second wake-up after 113 ns of power-down with IREF 20 ns late: READY only after the
       frequency is within 0.5% of the first wake-up's value; function 1 at every corner.
   * - 9
     - medium
     - A buffer whose first inverter loses its supply in power-down lets the LO outputs float up.
     - The first inverter keeps its supply, its input is pulled low, the feedback path is opened.
     - sleep: every LO output within 2 uV of VSSA at ff_hot.
   * - 10
     - high
     - Off pfets of the buffers and tails leak beyond 1 uA at ff_hot.
     - Output pfets at L = 0.18, hvt switches, three off devices in each core stack.
     - sleep_current: 0.30 uA at ff_hot.
   * - 11
     - medium
     - A ready gate inside the RTL falls through the bridge delays, past 2 ns.
     - READY is the sequencer's ready ANDed with EN in a transistor gate; every bridge has its
       delays set.
     - function (READY falls within 2 ns of EN): met at every corner; seq bench, 0.41 ns through
       the bridges.
   * - 12
     - medium
     - Rectifier and replica sit too low for an nfet-input comparator at ss_cold.
     - pfet input pair in the StrongARM.
     - wake at ss_cold: 176.6 ns; a block run resolved 5 mV in 1.42 ns at ss_cold.
   * - 13
     - medium
     - With the varactor gate at the tank common mode, the C-V knee falls near 0.4 V of VTUNE.
     - Varactors AC-coupled with their gates at VVAR, two thirds of VDDA, so the knee sits near
       mid-tune.
     - tuning: 15.9 to 37.1 MHz of margin at the four corners, on the schematic.
   * - 14
     - medium
     - The CPU budget leaves nothing for faults and the real run counts.
     - Faults aim at the quad bench, benches search the bank code in one run, and each bench's
       CPU time is in the README.
     - The whole of .ci/run, fault included, took 137 CPU minutes (18.6 minutes on 8 cores).
       With the core extracted, the CI run of 6d210d2 ran past its 7200 s limit; with the varactors
       written with vm, which ngspice runs about three times faster, and the coupling fault on
       the drawn core's bench, the whole of .ci/run took 1800 s at e324bb4, and 1945 s at dc0e16f
       with the late-IREF wake-up, the logic bench and the flow added, and 2796 s at eac4fdf with
       the model and bank benches and the bank fault, over the 40-minute target (design notes,
       CI time).
   * - 15
     - high
     - An EN low pulse shorter than one REFCLK cycle, or a sleep with REFCLK stopped, leaves the
       state machine ready, so READY returns with no LO.
     - Synchroniser, state machine and counter cleared asynchronously while EN (or, since row
       27, BIAS_OK) is low, released through the synchroniser.
     - seq_short_low and seq_clock_stopped: 1. Copies with a synchronous clear failed both.
   * - 16
     - high
     - With EN just before a REFCLK edge, fast charge ends after 25 ns, which the tail needs in
       full at ss_hot, and the wake bench only used the easy clock phase.
     - fast_charge held two REFCLK cycles past the synchroniser (of BIAS_OK since row 28); the
       second wake-up of the wake bench has EN 1 ns before an edge and IREF 20 ns late, and
       wake_ns takes the later of the two wake-ups.
     - seq_normal: 1; bias_start 32.7 to 42.8 ns; wake: 201.6 ns at ss_hot, set by the second
       wake-up.
   * - 17
     - high
     - Quadrature, swing and phase noise can pass at a bank code that misses the band at the
       corner.
     - quad, pnoise and wake search the code with the widest band margin at each corner and
       sample; quad measures swing at the VTUNE that gives 2.4835 GHz where no VTUNE is set.
     - Codes found: 2 at ss_cold and ss_hot, 3 at tt, 5 at ff_hot; swing 1.67 Vpp at least.
   * - 18
     - high
     - Before the detector has bias, a small comparator offset gives det = 1 and READY rises
       with no LO.
     - The comparator is clocked only once the sequencer has synchronised BIAS_OK, which needs
       the mirrored reference current. The first design passed the decision through a transistor
       gate with BIAS_OK instead, which row 27 showed to be unsafe.
     - no_reference, with IREF missing and an offset of each sign: READY stays low and DET is
       never set at every corner. On the first design, a copy with BIAS_OK tied high raised
       READY at tt (offset of +, comparator decision 1).
   * - 19
     - high
     - The README's test command fails on a machine with only Python 3: make test runs python3 -m
       pytest, and there is no pytest; the wake post needs numpy.
     - make builds build/venv from requirements.txt (make venv, a prerequisite of all and test),
       and the tests, the posts and the command benches run its Python; .ci/run calls make.
     - .ci/run on a clean clone with an empty HOME: make test, 131 passed, and the sign-off ran with build/venv's Python.
   * - 20
     - high
     - The phase-noise estimate rests on Gamma means that its injection windows cannot measure:
       at ff_hot the figure moved from -110.8 to -103.9 dBc/Hz with the wait after each
       injection.
     - Each source's mean comes from the static frequency shift of a held DC step of each sign
       (mean = q_max 2 pi df / I), with the varactor gate common mode taken back to its DC
       level; the harmonics still come from the injections, and the bench log prints both means.
     - tests/test_phase_noise.py checks both parts against known answers. pnoise: -117.5 to
       -114.5 dBc/Hz, worst at ff_hot (at most -106), with both means in the log.
   * - 21
     - medium
     - The kick-scaling result stood on signoff/pending as a failure, though it shows that the
       oscillation starts from the bias release and not from the kick.
     - A design note states the finding and what a start from noise alone would give; make
       kick-scaling stays, outside CI.
     - runs/kick_scaling.txt: wake_ns moved 0 ns for kicks of 0.1 and 10. A start from noise
       would come about 29 ns later (9.33 ns x ln 22), one or two REFCLK periods on READY: 224.6
       or at most 249.6 ns at ss_hot, the slowest corner at 199.6 ns (design notes, Benches).
   * - 22
     - high
     - The phase-noise estimate leaves out the bias lines: the reference mirror's 1/f noise, 62
       to 67 nV/rtHz on VTAIL at 1 MHz, would bring the figure to about -100 dBc/Hz.
     - VTAIL and VBP reach the cores through res_high_po low-pass filters (600 kohm against 4.5
       pF, 660 kohm against 2.4 pF), shorted by an nfet and an hvt pfet while FAST is high.
       VTAIL, VBP, VVAR and the nfet gate divider are sources of the estimate at the node where
       they enter, on both cores together.
     - pnoise at tt: VTAIL 6.0 and VBP 24 nV/rtHz at the core ports; the line terms stay below
       -116 dBc/Hz (single run of 2026-12-22). phase_noise -114.5 dBc/Hz at ff_hot;
       bias_start 33.3 to 41.2 ns, and at most 47.1 ns at the crossings (runs/crossings.txt).
   * - 23
     - high
     - Off bank switches see more than the 1.8 V devices allow: 2.11 to 2.15 V in steady
       oscillation and up to 2.44 V after EN.
     - Off switch ends biased at VVAR through the bank inverters (XMBP0 to XMBP2 source at
       VVAR); every switch open while bias_en is low, so the falling tank common mode at
       power-down meets an open switch, and closed again only on BIAS_OK, once the tail has
       lifted the ends that power-down left below VSSA. Row core_device_voltage of the
       project's own: the largest ``|Vgs|``, ``|Vgd|`` and ``|Vds|`` of every core device over both
       wake-ups, at most 1.95 V.
     - wake: core_device_voltage 1.746 to 1.939 V, worst at ff_hot, and 1.745 V at
       ss, -40 C, 1.71 V with low resistors (runs/crossings.txt).
   * - 24
     - high
     - The detector's margin at zero swing (17 to 22 mV) is smaller than 5 sigma of the
       comparator's offset (8.9 mV sigma), so 1 to 2 samples in 37 set det with no LO.
     - Standard-Vt 12/0.5 input pair and longer latch devices (5.66 mV sigma over 16 seeds),
       ROFF 6.6 um long for 36 mV at 40 uA, equal filter resistors on RECT and THR.
     - det_offset: detector_zero_margin 38.9 to 49.5 mV, and at least 31.2 mV at the crossings (at least 29 mV, 5 sigma); damped, 16 seeds
       with the tanks damped: READY stays low (no_lo_ready 0 in all 16 samples); detector_swing_margin
       at least 51.6 mV (ss_hot).
   * - 25
     - medium
     - A BANK pin at the VDDD level leaks through the core's standard-Vt bank drivers on VDDA:
       2.19 uA at ff_hot with VDDA 1.89 V and BANK at 1.71 V.
     - The BANK pins are received by gates on VDDD, and the core's bank drivers have their
       pfet sources at VVAR, which is at 0 V in power-down, so no pfet on VDDA sees a BANK
       level. The crossings add VDDA 1.89 V with VDDD 1.71 V and the reverse.
     - make crossings (runs/crossings.txt): sleep_current at most 0.061 uA, at ff_hot_vdda_high
       (2.21 uA on the landed design in the same bench).
   * - 26
     - low
     - REFCLK keeps clocking the pin receivers and the comparator clock gate in sleep, 1.4 to
       1.8 uA from VDDD at ff_hot.
     - REFCLK enters through a clock gate at the pin, set only while REFCLK is low and cleared
       only while the gated clock is low, so no EN phase gives a short pulse; the sleep bench
       prints the VDDD current.
     - clock_gate: every pulse at least 12.5 ns (refclk_gate_whole_pulses, at least 12 ns);
       sleep_vddd_current 0.85 uA at ff_hot (at most 1.2 uA).
   * - 27
     - high
     - IREF arriving after the fast charge had ended (ff_hot, EN at 31 ns, IREF at 157 to 163
       ns): READY rose at 280.55 ns with 1.8 uVpp across the tank. The comparator was clocked
       from the synchronised EN with no bias, where DET rests at 1, BIAS_OK opened the transistor
       gate onto that stale 1, and the count never looked at det again.
     - BIAS_OK enters the sequencer through a synchroniser and clears it asynchronously, and the
       transistor gate is gone. The comparator is clocked only once the synchronised BIAS_OK is
       high, and det must be high on every edge of the count, or the count starts again.
     - logic_bench: 0 failed checks of about 41,000 over twelve cases, among them BIAS_OK late in
       every state, DET high without bias, det falling in each cycle of the count and BIAS_OK
       lost in COUNT and ON; the planted fault count_ignores_det fails 8 of them. late_reference
       (late_iref bench, IREF 129 ns after EN, ff_hot in CI): READY 195.6 ns after IREF with the
       LO settled, lo_at_ready 1, and the same at tt, ss_cold and ss_hot (signoff sim,
       2026-12-24). The same bench on the first sequencer gave READY at 280.6 ns and no
       oscillation 471 ns after IREF.
   * - 28
     - high
     - The fast charge ended on a count from EN, so with IREF after it VTAIL charged through its
       filter (1.23 V 304 ns after EN against 0.80 V settled, ff_hot, no oscillation 170 ns
       after IREF), and the bank switches would close on BIAS_OK with the tail off.
     - The fast charge lasts until two REFCLK cycles past the synchronised BIAS_OK and starts
       again at once if BIAS_OK falls. The README states how late IREF may arrive.
     - late_iref: FAST falls 93.7 to 99.7 ns after BIAS_OK at the four corners, and the largest
       core device voltage over the wake-up is 1.923 V at ff_hot
       (late_reference_device_voltage, at most 1.95 V). bias: FAST of 90 and 145 ns, beyond
       both ends of the new range, gives bias_start 34.9 to 43.4 ns (signoff sim, 2026-12-24).
   * - 29
     - high
     - The model's first fit timed every frequency 60 ns after EN or a kick, as the tuning bench
       does. As the swing grows it pulls the varactor gates off VVAR, and they return through
       their 4.9 kohm resistors with a time constant of 56 to 104 ns, so at ss_cold, code 4,
       VTUNE 0.9 V the macro read 2363.9 MHz 70 ns after EN and 2382.9 MHz after 290 ns. A fit
       and a comparison made that early hold the model to a frequency the macro leaves.
     - The model bench starts each transistor point from its operating point with the code and
       VTUNE held, times it once its frequency moves less than 0.01% in 20 ns (350 ns on the
       C-V knee, 200 ns since row 31), and fails otherwise. The comparison point, code 4 at VTUNE 0.9 V, is not in
       the fit. The datasheet gives the drift after a wake-up.
     - model_agreement: 0.09% (tt), 0.39% (ss_cold), 0.22% (ss_hot) and 0.06% (ff_hot), every
       point moving at most 0.0085% in its last 20 ns (runs/model_curves.txt, commit 9a6c98f,
       2026-12-24). At ss_cold the mid-tune point at 350 ns lies within 0.01% of a 600 ns run.
   * - 30
     - medium
     - The model, the band search of the benches and your code choice all take the bank as
       binary, and no row held it so. With the LSB capacitors drawn at the size of bit 1, a slip
       of one number in the schematic and the layout script, the frequency at code 4 lies 1.3%
       below the model fitted from the end codes (model bench at tt on the patched copy).
     - The bank bench weighs each bit against one seventh of the whole bank at VTUNE 0, and the
       row bank_weights holds every bit within 10% of its binary weight. The slip is the planted
       fault bank_lsb_as_bit1.
     - bank_weights: 0.78% at tt, and 86.2% with the planted fault, which fails the row. Under
       the fault the model's bank step at mid-tune moves from 2.16% to 2.46% and its error at
       code 4 from 0.09% to 1.43% (signoff sim of the bank and model benches at tt on a patched
       copy, 2026-12-24).
   * - 31
     - high
     - As the swing grows it pulls the four varactor gates below VVAR, and VVAR, taken from a
       1.4 kohm divider, was pulled down with them by 42 mV. Gates and VVAR came back in a slow
       mode of 56 to 104 ns, so at ss_cold, code 4, VTUNE 0.9 V the LO fell from 2390.3 MHz 20
       ns after a start to 2378.8 MHz 320 ns after it and was still moving. Every bench that
       times a frequency after a start needed runs of several hundred nanoseconds.
     - VVAR comes from a divider of three times the current (0.47 kohm source, 0.57 mA more),
       and the varactor gate resistors are 3.0 kohm (L = 2 um), redrawn in the core.
     - Held block runs at ss_cold by hand: the same point moves less than 0.01% in 20 ns from
       150 ns after the start. The model bench's knee points now run 200 ns, and
       model_agreement reads 0.06% (ss_hot) to 0.15% (ss_cold). The core's LVS and DRC hold (qvco_core.toml in the same
       CI run).
   * - 32
     - high
     - The quadrature bench started the macro from EN and timed the lead from 80 to 99.5 ns,
       but FAST stays high until the fourth REFCLK edge after BIAS_OK, about 105 ns after EN at
       tt, so the quadrature and swing rows judged the fast-charge state, with the bias line
       filters bypassed. The lead was still moving there, by 0.7 deg from 54 to 96 ns at
       ss_cold, VTUNE 1.8 V.
     - The bench runs the analog blocks from their operating point with the fast charge off,
       searches the bank code there and starts the Q-leading mode 1 ns into the run.
     - quadrature 90.9 to 93.5 deg (ss_hot the highest), quadrature_mismatch 90.7 to 93.4 deg at tt, swing
       at least 1.64 Vpp (ss_hot). Held to 240 ns at
       ss_cold, code 2, the lead stays within 0.05 deg from 40 ns after the kick.
   * - 33
     - high
     - The tuning bench timed each end 4 ns after a step inside a run from EN, so its first
       code was timed while the varactor gates settled after the start and every top end while
       they settled after the VTUNE step. With the faster varactor bias of row 31 the margin at
       ff_hot read -7.4 MHz, where code 5 held from the start covers 2371.5 to 2557.1 MHz.
     - Each end is a block run with the code and VTUNE held from the start, timed once its
       frequency moves less than 0.01% in 20 ns, for the searched code and its neighbours.
     - tuning: 24.3 MHz (ss_cold) to 28.5 MHz (ff_hot).
   * - 34
     - low
     - Margins were called settled while VBP still creeps, and READY was described as
       watching the LO after it rises.
     - Documents give the end times and the VBP creep, and say READY does not watch the LO.
     - Documents only.
