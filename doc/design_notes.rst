Design notes
============

Each note records a failure met while the first circuit was built, with its cause and its fix.
The figures come from single ngspice runs at the corner named, on the schematic, except in the
notes under Layout, which name the extracted core and their runs.

QVCO core
---------

Both quadrature modes stable
   With Colpitts capacitors of C1 = 0.97 pF and C2 = 2.05 pF the source nodes were mostly
   capacitive, so the coupling arrived with only 12 to 20 degrees of lead. A kick into the
   Q-leading mode stayed in it for 200 ns at ss, -40 C, with 15% less swing than the I-leading
   mode. C2 is now equal to C1, which makes the source nodes resistive enough that the same
   kick turns into the I-leading mode within 40 ns at every corner and tuning end.

Varactors counted twice
   The kit's cap_var_lvt symbol writes both VM and m=VM. The model already multiplies its
   charge by vm, so ngspice applied the unit count twice and the core ran at 1.72 GHz with
   almost no swing. The varactor instances set their own format without the m term.

Slow wake-up of the gate and varactor bias
   The pfet gate resistor (11 kohm with 1.35 pF) and the nfet gate divider needed about 47 ns
   to bring the tail within 2% after bias release, and the 21 kohm varactor gate resistors with
   the 5 pF coupling capacitors had a time constant of 110 ns. The resistors are now 2.4 kohm,
   4.9 kohm / 16.7 kohm and 4.9 kohm, and the tail settles in 34 to 44 ns at the four corners.
   The varactor gate resistors are 3.0 kohm since Varactor gates settling after the start.

Frequency drift on the second wake-up
   The varactor gates took their bias VVAR from a 3 x 30 kohm divider, a 20 kohm source for
   about 22 pF of varactor nodes, so VVAR drifted by tens of millivolts for several hundred
   nanoseconds after each release, pushed by the tank common mode through the coupling
   capacitors. On the second wake-up the frequency started 1.6% above its first-wake value and
   was still 0.9% high at the end of the run, so the function row failed at tt. The divider is
   now 3 x 2.1 kohm with a 30 um hvt switch, a 1.4 kohm source that draws 0.3 mA more, and the
   second wake-up settles within 0.5% 119 ns after EN at tt.

Varactor gates settling after the start
   As the swing grows it pulls the four varactor gates below VVAR, and with a 1.4 kohm VVAR
   source and 4.9 kohm gate resistors against about 25 pF of gate nodes they came back in a
   slow mode of 56 to 104 ns (ff, 85 C to ss, -40 C). At ss, -40 C, code 4, VTUNE 0.9 V the
   frequency fell from 2390.3 MHz 20 ns after the start to 2378.8 MHz 320 ns after it and was
   still moving, and the model bench needed 350 ns runs. With VVAR held by an ideal source the
   same point moved less than 0.01% in 20 ns from 140 ns, so most of the slow mode was VVAR
   itself, which the gates pulled down by 42 mV. The divider now draws three times the current
   (3 x 0.70 kohm, a 0.47 kohm source, 0.57 mA more) and the gate resistors are 3.0 kohm (L = 2
   um), and the same point moves less than 0.01% in 20 ns from 150 ns. With the divider change
   alone it took 230 ns, and with six times the divider current 200 ns. The shorter resistors
   load the tanks a little more, and the settled swing at ss, 85 C fell by 3.5% (block decks of
   the model bench run by hand for 350 ns on the extracted core, 2026-12-24).

Slow creep of held runs (open)
   With VVAR and the varactor gates settled, a held block run still rises by about 0.006% in
   20 ns at code 0, VTUNE 1.8 V, ss, -40 C, steadily from 50 to 320 ns, and by about 0.002% at
   code 4, VTUNE 0.9 V (the same runs). That is inside the settling check of the model and
   tuning benches, but it is not five time constants. Most of it is VBP. The block runs start
   from the bias-on operating point with the fast charge off, and VBP then charges through its
   filter for microseconds. At ss, -40 C, code 2, VTUNE 0, the tuning bench's deck run for 1 us
   rose from 2375.6 MHz at 90 to 100 ns to 2377.9 MHz at 990 to 1000 ns, while VBP rose from
   0.174 to 0.194 V. With VBP held at 0.194 V by a source, the same deck moved only from 2378.2
   to 2378.5 MHz between 90 and 300 ns. A wake-up of the whole macro from EN at the same code
   and VTUNE (the wake bench's deck with one wake-up) had VBP at 0.250 V from 70 ns after EN,
   and the frequency stayed at 2382.1 to 2382.4 MHz from 70 to 990 ns after EN, a low-end
   margin of 17.6 MHz against the 24.3 MHz that the tuning row reads there (decks of the
   tuning and wake benches run by hand at commit 4fe267c, 2026-12-25). The tuning row therefore
   times the low end before VBP settles, and the datasheet says so. The block runs are left as
   they are, and the rest of the creep, with VBP held, has no known source.

Bank switch voltages
   An off bank bit held its switch gate at 0 V while the bias resistors pulled both switch ends
   to VDDA, so the tank swing added through the bank capacitors and the gate-drain voltage
   reached 2.11 to 2.15 V in steady oscillation and 2.34 to 2.44 V just after EN (tt code 3,
   ff_hot code 5). The bank inverters now run from VVAR, so an off switch's ends sit at VVAR.
   The wake bench prints the largest gate-source, gate-drain and drain-source voltage of every
   core device over both wake-ups (core_device_voltage). Its runs on 2026-12-22 give 1.959 V at
   tt, 1.865 V at ss_cold, 1.903 V at ss_hot and 2.121 V at ff_hot, each on an on switch (bit 1,
   or bit 2 at ff_hot), whose gate sits at VDDD while its source swings below VSSA with the tank.
   The largest of these came at power-down: the tank common mode falls by about 1 V when the
   bias goes off, and an on switch's ends were pulled to -0.22 V under a gate still at VDDD.
   The bank drivers now open every switch while bias_en is low (a NOR with bias_en_b), so at
   power-down the ends fall to the junction clamp, about -0.5 V, under a gate at 0 V. In steady
   oscillation an on switch's ends stay above -0.02 V, about 1.91 V of gate-source voltage at
   ff_hot (quadrature bench, ff_hot, 2026-12-22).
   Two other ways were tried and left. Driving the switch gates from VVAR through inverters on
   VVAR kept the gate below the rating, but at ss_hot the oscillation at code 7 decayed after
   its kick and the tune bench failed. Low-Vt switches 1.5 times wider on a VVAR gate gave
   spurious periods of about 660 MHz and 256 MHz at ss_hot.

Bank switch ends at the next wake-up
   With the switches open in power-down, an off switch's ends and its bb node have no DC path:
   MBP cannot pull bb below its own threshold once VVAR has fallen, so the ends follow the
   falling tank common mode down to about -0.45 V and stay there for microseconds (-0.49 V to
   -0.41 V over the 110 ns of power-down in the wake bench, ff_hot). Closed again with bias_en,
   a switch then had its gate at VDDD over ends still below VSSA: core_device_voltage read
   2.018 V at tt and 1.950 V at ff_hot (wake runs of 2026-12-23 at 721881c). The bank drivers
   now wait for BIAS_OK as well, and by then the tail has lifted the tank common mode and the
   ends with it. The CI run of 7fa9011 reads 1.746 to 1.939 V, worst at ff_hot, where the
   largest is an on switch at the moment of power-down: its gate rises about 40 mV over VDDD
   through the NOR's own input coupling before the NOR pulls it down (single ngspice run of a
   shortened wake deck at ff_hot, 2026-12-23).

Bank driver leakage in power-down
   The NOR that opens the bank switches in power-down held its output low with one off 8 um
   pfet while the BANK pins were high, and VDDD leaked 1.85 uA at ff, 85 C, 1.89 V (sleep
   bench, 2026-12-23), against 1.2 uA allowed. Its other input is now a NAND of the BANK pin
   with bias_en, so in power-down both pfets of the NOR are off in series whatever the pins
   are, and the same run gives 0.85 uA.

Band centred low
   With a fixed tank capacitor of 0.58 pF the typical corner needed code 2 and code 0 did not
   reach 2.40 GHz at VTUNE 0. The fixed capacitor is now 0.41 pF.

Benches
-------

Operating point of the macro
   The first Newton attempt of the operating point drove a varactor's internal node to about
   -200 V, where its model's cosh overflows, and ngspice reported an error before gmin stepping
   found the solution. Every macro deck sets noopiter, which starts with gmin stepping.

Time step at the comparator clock
   At the default reltol of 1e-3 the transient stopped at the first comparator clock edge with
   "timestep too small" on a varactor node. The macro decks run at reltol 1e-4 or tighter.
   A reltol of 3e-4 would cut a quadrature run by about a third (88 s against 129 s of CPU for
   the ff_hot deck at VTUNE 0.9 V, run by hand outside signoff, with the lead within 0.003 deg),
   but the bank search at ss_hot then stopped with "timestep too small" at the 40 ns search
   kick, on the BANK2 source (signoff sim of the quad bench at ss_hot, 2026-12-23, all three
   VTUNE points), so the decks stay at 1e-4.

Start-up set by the bias release, not by the kick
   The wake bench kicks the tank with sqrt(kT C) charge once the tail is within 2%, 45 ns after
   EN. The run of make kick-scaling (runs/kick_scaling.txt) scaled that kick by 0.1 and 10 and
   moved neither wake_ns nor the time at which the tank reaches 0.1 Vpp, where a kick that
   started the oscillation would move them by about 21 ns, growth time constant times ln 10.
   The cause is the bias release itself. The tank nodes sit on the pfet and the nfet side of
   one branch, so the common-mode step at release leaves about 1 mV across the tank 20 ns after
   EN, twenty times the kick, and that step grows into the oscillation while the tail settles.
   This excitation is a deterministic part of the circuit and not a numerical artefact, so
   wake_ns does not rest on the kick, and the wake bench keeps it only as the thermal floor.
   A start from noise alone, with no release step, would begin from the kick's level, about 22
   times below the release step, and reach the same amplitude 9.33 ns x ln 22 = 29 ns later.
   READY moves in whole REFCLK periods, so such a start adds one period, 25 ns, or two where
   RECT - THR crosses zero less than 4 ns before the comparator clock edge that first catches
   it. At 721881c, where the second wake-up set wake_ns to 201.6 ns at tt, that crossing came
   about 17 ns before its edge (826 ns against 842.65 ns, single ngspice run of the wake deck,
   2026-12-23), so one period would be added. With the bank switches closing on BIAS_OK, the
   wake runs of 2026-12-23 at b976dc5 read 176.6 ns at tt and ff_hot and 199.6 ns at ss_hot,
   the slowest corner, where a noise-only start would give 224.6 ns, or 249.6 ns if two periods
   were added, inside the 250 ns row either way. The crossing time at b976dc5 was not measured.

Sequencer output at the operating point
   d_cosim holds its outputs at 0 during the operating point, so the macro is in power-down at
   time 0 even with EN high. Every macro deck releases the bias in the transient and waits for
   the tail before the kick.

Phase noise means from the injection window
   The mean of each sensitivity function (c0) carries the flicker noise of the core nfets and
   the low-frequency density of the tank loss, so it sets much of the estimate. Taken from the
   injections, it moved with the wait after each injection: at ff, 85 C the estimate read
   -110.8, -106.4, -106.3 and -103.9 dBc/Hz for waits of 3, 4.5, 6 and 9 ns, while the charge
   (10 to 60 fC) moved it by 0.02 dB. The phase after an injection keeps drifting for tens of
   nanoseconds, because the amplitude, the I/Q phase difference and the varactor gate bias
   relax, and no short window captures that drift. The mean is now taken from the static
   frequency shift of a held DC current at the source (mean = q_max 2 pi df / I), and only
   the harmonics come from the injections. The bench log prints both means side by side.

Held steps and the varactor gate common mode
   A held step at a core device moves the tank common mode, and the four varactor gates follow
   it through their coupling capacitors and relax back to VVAR with a time constant of about 60
   ns (the 4.9 kohm gate resistors and the VVAR divider of that time against 24 pF). Their
   common mode moves the frequency by about -260 MHz/V, so a 20 uA step in an nfet read -75 kHz
   10 ns after the step and -95 kHz after 150 ns, still drifting. Waiting five time constants
   for each of 28 steps would have cost about 4 us of transient. The bench measures each step
   over two short windows 10 to 16 ns after it (16 to 26 ns for the bias lines) and records the
   deviation of the varactor gate common mode from the level that it takes at DC. The slope of
   frequency against that deviation is fitted on a 45 ns step of VVAR in each direction, which
   moves the gates by up to 1.2 mV, and every other step is taken back to zero deviation with
   it. A slope fitted on all steps at once was tilted by the short windows that had not settled.
   On the circuit before the bias line filters, at ff, 85 C, a 20 uA nfet step read -98 kHz this
   way from windows 5 to 30 ns after the step, against -97 kHz extrapolated from a 150 ns hold.
   The static value leaves out the part of the varactor gate path that still passes at 1 MHz
   (about a third, in quadrature), which adds less than 0.3 dB on any source.

Filters shorted in the phase noise runs
   The VTAIL and VBP filters of the bias cell hold their port for microseconds, so a series
   step at the core's port would barely reach the core within a window, and a step at a core
   device would leave the tail and pfet gate bias displaced. The transient runs of the phase
   noise bench short each filter with a 0 V source from the filter's input (tail_ref, vbp_ref)
   to the port, in the unperturbed run too. No DC current flows in a filter, so the DC levels
   are those of the real circuit, and the line steps are made in that source.

Noise density of the tank inductor
   The densities were first taken through a 1 ohm sense resistor, which is not small against the
   inductor's 3.07 ohm series loss, so the tank's low-frequency density read 40% low. The sense
   resistor is now 1 mohm for every source.

Bank switching during a run
   A bank bit that turns on during a transient waits for its switch ends to discharge through
   their 20 kohm bias resistors, so a frequency timed a few nanoseconds later is wrong. The bank
   searches only turn bits off during a run, and the tuning bench covers the codes in three such
   chains.

Quadrature timed during the fast charge
   The quadrature bench started the macro from EN and timed the lead from 80 to 99.5 ns, but
   FAST stays high until the fourth REFCLK edge after BIAS_OK, about 105 ns after EN at tt
   (BIAS_OK at 21.2 ns), so every quadrature and swing figure was one of the fast-charge state,
   with the VTAIL and VBP filters bypassed and the second VVAR divider on. The lead was also
   still moving there, by 0.7 deg from 54 to 96 ns at ss, -40 C, VTUNE 1.8 V. The bench now runs
   the analog blocks from their operating point with the fast charge off, as the model bench
   does, searches the bank code from that operating point, and starts the Q-leading mode 1 ns
   into the run. The lead then stays within 0.05 deg from 40 to 240 ns after the kick (ss, -40
   C, code 2, VTUNE 0 and 1.8 V, with the varactor bias of Varactor gates settling after the
   start), so it is timed from 41 to 60.5 ns. A quadrature run is now 45 ns of search and 61 ns
   of point, against 86 and 100 ns from EN. At tt the search picks code 3, which covers the
   band by 8.7 MHz, where the widest margin is at code 4 (24.4 MHz, Tuning ends timed in a
   transient). The search still times its ends a few nanoseconds after each step. The drawn
   core's own bench (benches/core.sp, signoff/qvco_core.toml) still times its lead from 80 ns,
   4 ns after its fast charge ends, and has not been moved.

Tuning ends timed in a transient
   The tuning bench timed both ends of every code over 20 cycles 4 ns after each step of a
   run from EN, so the first code of each run was timed while the varactor gates were still
   settling after the start, and every top end while they were settling after the VTUNE step.
   With the faster varactor bias (QVCO core, Varactor gates settling after the start) the
   first codes read up to 25 MHz lower at their top, and the margin at ff, 85 C fell from 12.6
   to -7.4 MHz (the sign-off run of commit 049179d, stopped once its tuning runs had ended).
   Held from the start, the same code 5 covers 2371.5 to 2557.1 MHz there, against 2371.5 to
   2476.1 MHz in the transient. Each end is now a block run with the code and VTUNE held from
   the start, 100 ns at VTUNE 0 and 200 ns at 1.8 V, timed once its frequency moves less than
   0.01% in 20 ns, for the code of the bank search and its two neighbours. The margins are 24.4
   MHz (tt), 24.3 MHz (ss, -40 C), 27.6 MHz (ss, 85 C) and 28.5 MHz (ff, 85 C) in signoff sim
   of the tuning bench on 2026-12-24.

Device voltages found by their nets
   The wake bench writes the largest difference between every two core nets, named as in the
   schematic, and the post reads the core's devices and their nets from the netlist that the run
   simulated. The extracted core renumbers its devices but keeps the schematic's net names, so
   the same bench serves both. A device with a net that the bench does not probe fails the run.

CI time
   The CI run of 6d210d2 did not finish within its two hours: the macro's sign-off took 6610 s,
   and the planted coupling fault, which reran the twelve quadrature runs of the macro, was cut
   off. A quadrature run of the macro took about 5 minutes and a phase noise run about 55, eight
   runs at once. Most of that was the varactors written as one instance with m = 140: ngspice
   runs the kit's varactor subcircuit about three times slower under m = 140 than under vm =
   140, which gives the same charge and current. On the vm extraction (Layout, varactor mismatch
   in the extraction) the quad runs at ss_hot took 84 s and the phase noise runs about 23
   minutes (CI run of 518074d, eight runs at once), against 4 to 5 minutes for the same quad
   runs on the m form in a signoff sim earlier the same day. The vm extraction also retired the
   32 runs of quad_units, the coupling fault is judged on the drawn core's own bench, whose runs
   take about a minute, and .ci/run signs off the drawn core beside the macro. The whole of
   .ci/run then took 2074 s, and 1800 s in the CI run of e324bb4, with the varactor terminal
   capacitance added. The late-IREF wake-up, the logic bench, the reset test and the stock flow
   of the sequencer added about 8 minutes of runs, and .ci/run took 1945 s in the CI run of
   dc0e16f. Two cuts were tried and left out: reltol 3e-4 (Time step at the comparator clock),
   and a quadrature window of 60 to 74.5 ns in place of 80 to 99.5 ns, which read up to 0.34 deg
   lower at ss_cold, where the lock is still settling (the same runs measured over both windows,
   signoff sim of the quad bench at ss_cold and ff_hot, 2026-12-23). The model bench added about
   54 CPU minutes: seven block runs a corner, three of them 350 ns long on the C-V knee because
   the varactor gates settle with a time constant of up to 104 ns (Behavioural model). signoff
   starts its runs in the order of the rows, and model_agreement comes after the quadrature rows
   in the locked limits, so the four model runs began about 33 minutes into the sign-off and, at
   13 to 14 minutes each with their block runs one after another, ended it alone: .ci/run took
   3150 s at 3b94059. The block runs of the model and bank benches now go four at a time, and
   .ci/run took 2796 s at eac4fdf, still over the 40 minutes. Two shorter forms were tried and
   left out: an exponential extrapolation of short runs and a 20 ps largest time step
   (Behavioural model). The planted bank fault is judged on the bank bench at tt rather than on
   the model's row, which would rerun the whole model bench at four corners. A varactor gate
   bias that settles faster would shorten every run of the model bench. The faster varactor bias
   (QVCO core, Varactor gates settling after the start) let the model bench's knee and top
   points run 200 ns in place of 350 and 220 ns. The quadrature bench moved to the blocks from
   their operating point (Quadrature timed during the fast charge), with 45 ns of search and 61
   ns of point in place of 86 and 100 ns, which took its 48 runs from about 75 to 33 CPU
   minutes, and every block run of a command bench now goes at once. The held tuning ends
   (Tuning ends timed in a transient) cost about 13 CPU minutes more than the transient. .ci/run
   then took 2447 s at 311b12d. The late-IREF run, 6 minutes long, still ended the sign-off,
   because its rows came late among the project's own. With them first, and the three transients
   of the phase noise bench side by side, .ci/run took 2878 s at adc4923: the phase noise runs
   then held twelve processes beside the four wake runs on eight cores, and the wake runs took
   27 minutes in place of 14. The transients went back to one after another, and .ci/run took
   2476 s at 43d8738, with the late-IREF rows first. The runs add up to about 250 CPU minutes,
   about 31 minutes of eight busy cores, so .ci/run stays near or over its 40-minute target. The
   phase noise and wake benches, about 68 and 44 CPU minutes, are now the largest, and their
   length is set by the injections of the estimate and by the 600 ns after EN that the wake-up
   row measures against.

Wake-up sequencer
-----------------

Clear missed by a short sleep
   A clear taken on REFCLK edges misses an EN low pulse that falls between two edges, and a
   sleep during which REFCLK is stopped. The state machine then stays ready and READY returns
   as soon as EN rises, with no oscillation. Copies with a synchronously cleared synchroniser or
   state machine passed seq_normal and failed seq_short_low and seq_clock_stopped. Every flop is
   now cleared asynchronously while EN or BIAS_OK is low, and the release goes through the
   two-flop BIAS_OK synchroniser. Only its first stage sees a changing input at the release,
   because every other flop holds its reset value until ok_sync has risen, so recovery and
   removal of this clear can stay untimed.

Fast charge ended by the synchroniser
   With EN just before a REFCLK edge the synchroniser saw EN after 25 ns, which is all the time
   the tail needs at ss, 85 C. fast_charge then stayed high for two more REFCLK cycles, which
   the self-limiting fast-charge path tolerates. It now counts those two cycles from the
   synchronised BIAS_OK instead of EN (READY with no LO after a late IREF).

READY with no LO after a late IREF
   The first sequencer clocked the comparator from the synchronised EN, held the fast charge
   for a fixed count of REFCLK cycles from EN, and passed the detector's decision through a
   transistor gate with BIAS_OK. With IREF arriving after that count had ended (EN at 31 ns,
   IREF at 160 ns, ff, 85 C), the comparator had been clocked for 100 ns with no bias, where
   its decision rests at 1, and BIAS_OK opened the gate onto that stale 1 about 16 ns after
   IREF. The count never looked at det again, and READY rose at 280.6 ns with no oscillation.
   The tail had to charge through its filter, and 470 ns after IREF the tank still did not
   swing (late_iref bench on that sequencer, signoff sim at ff_hot, 2026-12-24, lo_at_ready 0).
   BIAS_OK now enters the sequencer through its own synchroniser, and the transistor gate is
   gone, since an asynchronous BIAS_OK edge on the sampled decision could leave the state
   machine metastable. The comparator is clocked only once the synchronised BIAS_OK is high,
   the fast charge lasts until two REFCLK cycles past it, and det must be high on every edge
   of the count. The same run now gives READY at 355.6 ns with the LO settled and swinging
   (lo_at_ready 1 at all four corners, READY 195.6 ns after IREF, signoff sim of late_iref,
   2026-12-24).

Bias lost while EN is high
   The first cut of the repaired sequencer took BIAS_OK only through its two-flop synchroniser,
   so the logic bench found READY rising for one cycle with no bias when IREF went away just
   after the edge that set the last count, and a BIAS_OK dip of 3 ns between two edges was not
   seen at all (17 failed checks). BIAS_OK now clears the sequencer asynchronously together with
   EN, which drops READY and restarts the fast charge at once, and its release is synchronised.
   READY and the comparator clock are also gated by BIAS_OK, so they fall ahead of the clear.

Wake-up set by the BIAS_OK synchroniser
   The comparator now starts two REFCLK edges after BIAS_OK, which rises 17.7 to 22.6 ns after
   the bias is released (38.3 to 43.2 ns with IREF 20 ns late, bias bench at the four corners,
   signoff sim, 2026-12-24).
   On the second wake-up of the wake bench, with EN 1 ns before an edge, that is the edge 76 ns
   after EN, so READY rises 201.6 ns after EN at tt, one REFCLK period later than with the
   comparator clocked from the synchronised EN (176.6 ns in the CI run of e324bb4, whose worst
   corner was already at 201.6 ns). In general READY follows BIAS_OK by at most
   two edges for the synchroniser, half a period to the comparator's decision and half to its
   sample, and four counted cycles, 175 ns, so it rises at most about 200 ns after IREF
   whenever the LO has crossed the detector threshold by the first decision.

d_cosim library build
   vlnggen names the library after the first source that ends in .v, so the wrapper keeps that
   suffix; a wrapper named .sv gave no usable library. vlnggen also exits 0 when Verilator or the
   compiler fails, so make removes the old library first and fails if no new one appears.

REFCLK clocked the interface in sleep
   The REFCLK pin receivers and the comparator clock gate toggled at 40 MHz with EN low and drew
   0.91 uA at tt and 1.92 uA at ff_hot from VDDD (sleep bench with the ungated receivers,
   2026-12-22). REFCLK now enters through a clock gate at the pin. Its enable is set through two
   pfets while REFCLK is low and cleared through two nfets only while the gated clock is low, so
   an EN edge at any phase neither starts nor cuts a pulse, and in sleep REFCLK reaches only the
   outer device of each stack, whose partner is off. The sleep bench now gives 0.020 uA at tt and
   0.974 uA at ff_hot, which is the leakage of about 24 um of off pfet_01v8 in the interface
   drivers.

Clock gate keeper at the slow cold corner
   With 1 um set pfets and an L = 1 keeper, the enable stalled near 0.7 V at ss, -40 C, because the
   keeper nfet held it below its own inverter's trip point, and the first gated pulse was dropped
   when EN rose less than 4 ns before a REFCLK edge. The set pfets are 2 um and the keeper has
   L = 4, and the clock_gate bench passes every pulse at 24 EN phases at all four corners.

Bias cell
---------

Replica finger width
   A reference pfet of 6.4 um fingers carried 5% more current per micron than the 20 um fingers
   of the tail. The reference is one 19.2 um finger at 60 uA, and the ratio holds within 0.4%.

Cascode drain voltage
   The replica of the core pfet sat at 0.9 V source-drain against 0.4 to 0.6 V in the core,
   which left SP too high and the tail up to 20% low. A 7.2 kohm resistor between the cascode
   drain and VTAIL brings the replica near the core pfet's operating point.

Mid-rail switches at the slow cold corner
   A transmission gate of standard devices passing about 0.9 V was off at 1.71 V and -40 C, so
   the fast sinks lagged IREF and the tail took 90 ns. The pass pair is now of lvt devices.

Disturbance when FAST falls
   With the fast sinks switched at their drains, their channels drew charge from IREF when FAST
   fell, and the tail dipped 7%. The fast sinks are switched at their gates, and the tail moves
   less than 0.4%.

Clamp charge at release
   L = 1 clamps injected their channel charge when they turned off and pulled VBN to -0.2 V.
   Every clamp is L = 0.15.

Power-down leakage
   A 40 um pfet_01v8 switch on the fast VVAR divider leaked 1.2 uA at ff, 85 C and 1.89 V. The
   divider switches are pfet_01v8_hvt.

Bias line noise
   The tail mirror and the pfet gate replica take their reference from small nfets (W = 2 um, L
   = 0.5 um), whose 1/f noise gave 62 to 67 nV/rtHz at VTAIL and about 240 nV/rtHz at VBP at 1
   MHz with both cores as load (62 and 245 nV/rtHz at tt). Through the tails' 18 to 20 mS and
   the mirror ratio of 41.7 that is about 3,500 times the tail's own noise. VTAIL and VBP now
   reach the cores through res_high_po low-pass filters: 600 kohm against the 4.5 pF of tail
   gates (60 kHz) and 660 kohm against the 2.4 pF of the core pfet gate nodes (100 kHz). At tt
   the ports then carry 6.0 and 24 nV/rtHz at 1 MHz, and VVAR, which picked up the tail noise
   through the tank common mode and the varactor coupling capacitors, falls from 27 to 5.4
   nV/rtHz. A 1.8 pF MIM capacitor on VBP was tried and left out, because it slowed the pfet
   gate bias and with it the tail (bias_start 53.4 ns at tt with it, 45.6 ns without it, with
   the filter switches of that trial).

Fast charge into a filtered port
   While FAST is high, an nfet from the fast copy shorts each filter, so the ports charge as
   fast as before. Three details matter. The fast copy is pulled to VDDA outside FAST, so a
   standard-Vt pfet in that switch leaked 134 nA into the 600 kohm port at ff, 85 C; the switch
   is an nfet only (6 pA). Its gate is FAST itself, not the decoded fast_on, because fast_on
   falls about 1 ns after the fast sinks start to release, and the fast copy's current then
   pushed VBP up by 3 mV for microseconds. And the channel charge of the switch, left on a port
   that no low impedance restores, moved VTAIL by about -1 mV (tail current +0.9% at tt) until
   the filter let it go; a dummy nfet on each port, gated by fast_off, takes it back (7 um on
   VTAIL, 3 um on VBP), and the tail current now moves by 0.07% when FAST falls at tt.

Filter passes at a low VDDD
   The nfet that shorts each filter while FAST is high has its gate at VDDD and must pull a
   port down from VDDA to about 0.8 V. With VDDA at 1.89 V and VDDD at 1.71 V, at ff, 85 C,
   its gate drive over the fast copy's 0.9 V was too small, and bias_start read 59.4 ns (make
   crossings, 2026-12-23, at b438f0f), over the 50 ns row. An hvt pfet of 8 um beside each nfet,
   gated by fast_off, carries the first part of the swing from VDDA, where the nfet is weakest;
   hvt because the fast copy sits at VDDA outside FAST, and a 2 um hvt pfet leaks 9 pA there at
   ff, 85 C, against 134 nA for the 12 um standard pfet tried before. The same bench then reads
   47.0 ns at that crossing (single ngspice runs of the bias deck, 2026-12-23).

Tail overshoot at high VDDA on the extracted core (open)
   With the bias bench on the extracted core, the crossing ff, 85 C, VDDA 1.89 V, VDDD 1.71 V
   with low resistors and capacitors reads bias_start 51.12 ns against the 50 ns row (make
   crossings, 2026-12-24, at 5a51146), where the schematic read 47.1 ns at b976dc5. The tail
   current now rises through the band and overshoots by 2.8% about 45 ns after release, then
   re-enters the 2% band at 51 ns and sits 0.5% high until FAST falls. The longer fast charge
   of the repaired sequencer is not the cause, because the same run with FAST of 75 ns reads
   51.0 ns. Three widths of the VTAIL pass pfet were tried at that crossing: 16 um gave 52.08 ns,
   6 um 50.88 ns and 4 um 50.58 ns, so the pfet half of the pass is not what sets the
   overshoot. The row stays open at this crossing, listed in signoff/pending. The four CI
   corners read 34.9 to 43.4 ns.

Bias testbench load
   The cores start oscillating from the bias step, and 1 ns averages of their supply current
   then swing by 10 to 27%. The bias testbench places a kit resistor across each tank, which the
   inductor shorts at DC, and prints no figure if either tank still swings more than 20 mV.

LO buffer
---------

Output inverter trip point
   With an lvt first inverter and a pfet_01v8_hvt output pfet, the output inverter tripped near
   0.71 V at ss, 1.71 V and -40 C while the first inverter biased itself near 0.81 V, so the duty
   cycle was 36% and the swing 1.28 V. The output pfet is a standard pfet_01v8 at L = 0.18, which
   leaks about 0.15 nA per um when off at ff, 85 C, and the duty cycle stays within 48 to 52%.

First inverter headroom and matching
   A standard-Vt first inverter was barely above threshold at ss, -40 C, and a larger one gave
   2.0 degrees of phase mismatch between two buffers. The first inverter uses pfet_01v8_lvt at
   L = 0.35 and nfet_01v8_lvt. A first inverter twice the final size would give 0.72 degrees
   between two buffers but 72 fF on the tank; the chosen size gives 1.14 degrees at ss, -40 C
   (0.81 degrees per buffer) and 41 to 49 fF.

Feedback resistor
   40 kohm settled the bias fast but moved the duty cycle to 45.5% at ss, -40 C. The buffer uses
   60 kohm, which settles within 45 ns when the tank common mode ramps in after EN. In
   power-down the feedback path is opened by an lvt nfet, so the resistor carries no current.

Amplitude detector
------------------

Common-mode step trips the comparator
   With equal single-pole filters on RECT and THR and a replica follower four times the size of
   a rectifier follower, a 200 ps step of the tank common mode tripped the comparator with no
   oscillation, because the replica sees the step through the CM-sense resistors about 0.5 ns
   later than the rectifier followers. The replica is now one follower of the rectifier's size at
   the same current density, RECT has two RC sections and THR one section, so RECT lags any
   common-mode movement more than THR does. Capacitors across the CM-sense resistors and a
   replica of twice the size both failed the same case.

Comparator kickback
   Each evaluation kicks about 70 mV of common-mode charge onto RECT and THR, which moves the
   trip seen at DET by up to 3% of 0.35 Vpp from the static RECT = THR point. The last RECT
   section and the THR filter have equal capacitors so that the rest of the kick is common mode.

Zero-swing margin below the comparator offset
   With no swing, RECT - THR sat 17 to 22 mV below the trip point, and the trip point spread
   with 24.9 mV sigma over 16 seeds at tt (det_offset bench with the first comparator
   and a 0.85 V common mode, 2026-12-22). Most of it came from the lvt input pair, whose matching constant is 1.9 times
   that of the standard pfet, at 2.1 um2 per device, and from the 0.15 um long latch devices.
   The input pair is now standard pfet_01v8 at 12/0.5, the latch pfets 4/0.3 and the latch
   nfets 2/0.3, and ROFF is 6 um long, which drops 33 mV at 40 uA. With the tank nodes at rest
   on 1.1 V, over 16 seeds at tt, the trip needs RECT - THR to rise by 32.0 to 55.0 mV, 39.9 mV
   on average with 5.66 mV sigma. Without mismatch the margin is 36.4 to 45.9 mV at the four
   corners. At the smallest final swing, a single-ended tank amplitude of 195 mV at ss_hot,
   RECT - THR is 57 mV in the wake bench, and det_offset with that swing on a 1.18 V common mode
   needs RECT - THR to fall by 42.0 mV before DET releases, 7.4 sigma (runs of 2026-12-22).

Zero-swing margin at low resistance
   ROFF sets the zero-swing margin with its drop, and a res_high_po drop falls with the low
   resistor corner. At ss, -40 C, 1.71 V with low resistors and capacitors the margin read
   28.8 mV (make crossings, 2026-12-23, at b438f0f), under the 29 mV row. ROFF is now 6.6 um
   long, 36 mV at 40 uA.

Kickback through unequal filter resistors
   The larger input pair kicks more charge onto RECT and THR at each evaluation. RECT saw it
   through 8.9 kohm and THR through 3.9 kohm, so the two inputs recovered differently and the
   trip point moved 5.5 mV towards DET = 1 at tt. RFR is now equal to RF2, and the trip point
   lies within 4 mV of RECT = THR at the four corners. RECT keeps its second section, so it
   still lags THR on a common-mode step, and the damped bench, whose bias release steps the
   tank common mode, never sets DET over 16 seeds at tt.

Behavioural model
-----------------

Model fit timed before the varactor gates settled
   The first fit timed every frequency 60 ns after EN or a kick, as the tuning bench does. At
   mid-tune the frequency was still moving: the macro at ss, -40 C, code 4, VTUNE 0.9 V read
   2363.9 MHz at 70 ns and 2382.9 MHz at 290 ns after EN (one run by hand of the model bench's
   start-up deck, 2026-12-24). As the swing grows it pulls the varactor gates off VVAR, and they
   return through their 4.9 kohm bias resistors with a time constant of 56 ns at ff, 85 C to
   104 ns at ss, -40 C, most slowly on the C-V knee. The model bench now starts each point from
   its operating point with the bias on and the code and VTUNE held, and times it at the end of
   a run long enough that its frequency moves less than 0.01% in 20 ns (350 ns on the knee),
   and fails otherwise. Checked once against a 600 ns run at ss, -40 C, the mid-tune point at
   350 ns was within 0.01%. With the faster varactor bias (QVCO core, Varactor gates settling
   after the start) the knee and top points run 200 ns.

No oscillation at code 7, VTUNE 0, ss_hot (open)
   The model bench first took its bank step at VTUNE 0, and at ss, 85 C code 7 never crossed
   zero. Started from its operating point there, the core rings down: a 3 fC kick fell from
   1.8 to 1.25 mVpp over 90 ns, and a 0.6 pC kick from 379 to 95 mVpp (signoff sim of the model
   bench's block deck, 2026-12-24). With the largest tank capacitance the loop gain is below
   one at that corner. The same code at VTUNE 1.8 V grows from a 3 fC kick to 515 mVpp within
   60 ns, so the bench takes the bank step there. The band needs code 2 at ss_hot, and the
   wake-up and quadrature rows start the core at the code that covers the band, so no row
   covers this point. The tuning bench times code 7 at VTUNE 0 from a large kick over 20 cycles,
   which at ss_hot is a decaying ring, not an oscillation. Which other codes fail to start at
   which corners has not been run.

Flat end timed too early
   The top of the varactor curve (code 0, VTUNE 1.8 V) first ran 80 ns and moved 0.013% in its
   last 20 ns at tt, so the bench's settling check stopped it. At ss, -40 C the same point
   moved 0.0100% at 160 ns, on the limit. It then ran 220 ns and moved at most 0.005%
   (signoff sim of the model bench, 2026-12-24). With the faster varactor bias it was tried at
   160 ns, where it moved 0.0092% at ss, -40 C, still creeping (QVCO core, Slow creep of held
   runs), and it runs 200 ns.

Wake-up run too short at ss_hot
   The model's wake-up run first stopped 75 ns after EN with no kick, and at ss, 85 C the swing
   had not grown by then, so the fit stopped. With the wake bench's kick of sqrt(kT C) charge
   45 ns after EN the swing reached half its settled value 100 ns after EN there, growing with
   a 7.8 ns time constant against 2.1 ns at tt. The run now lasts 130 ns.

Settled frequency by extrapolation
   Fitting a decaying exponential to the frequency over the first 100 or 150 ns of a run, to
   save the long runs, gave settled values 0.1% to 0.7% away from those of 400 to 600 ns runs at
   tt, ss_hot, ss_cold and ff_hot, because the frequency first rises and then falls, with more
   than one time constant. It was left out.

Time step of the block runs
   A 20 ps largest step, tried to shorten the long runs, read 0.13% low at ss, -40 C and saved
   only a tenth of the time, so the block runs keep 5 ps. reltol 3e-4 saved a quarter and moved
   a 150 ns run at tt by 3 kHz, because the block runs have no bank or clock edge, so they use it.

Symmetric C-V curve at the knee
   The model describes the varactors with one tanh fitted through VTUNE 0, 0.6, 1.2 and 1.8 V.
   At ss, -40 C the knee is sharper and lower (its centre fits at 0.72 V with a width of 0.20 V,
   against 0.93 V and 0.26 V at tt), so the model reads 0.39% high at mid-tune, against 0.09% at
   tt and 0.06% at ff, 85 C (runs/model_curves.txt, commit 9a6c98f), and 0.15% since the faster
   varactor bias (CI run of 43d8738). The row is met, and the tuning curves between the fitted
   points are the model's and no closer. With the bank step taken at VTUNE 0 the same fit read
   0.69% high at ss, -40 C.

Reserved word in Verilog-A
   A parameter named edge stopped OpenVAF, since edge is a keyword of the language. It is
   called squaring.

Layout
------

The core is drawn by one Magic script from the kit's device generators, with the Q core a
mirror image of the I core. A plot of the drawn core is made by ``make layout-plot``.

.. image:: qvco_core_layout.png

Band re-centred on the drawn core
   The extracted core tuned 6.5% below the schematic (2.289 GHz at tt, code 3, VTUNE 0.9 V, in
   the core bench of signoff/qvco_core.toml), and in the macro's tuning bench at tt every code
   sat low: code 0 covered 2.350 to 2.508 GHz and code 3 only 2.226 to 2.344 GHz. The wiring
   adds about 0.58 to 0.61 pF from each tank node (0.23 pF of it across the varactor coupling
   capacitor, 0.08 pF to the source node), and 0.27 pF from each varactor gate to VTUNE and
   VSSA, where it also dilutes the varactor's swing. The fixed tank capacitor CF went from
   14.4 to 6.6 um square, which took 0.33 pF from across each tank, as the frequency ratio
   asked. The tuning bench (signoff sim at each corner) then gave margins of 13.9 MHz at
   ss_hot, 24.6 MHz at tt, 18.0 MHz at ff_hot and 8.0 MHz at ss_cold. At ss_cold the band fell
   between codes 2 and 3, and at ff_hot it sat in the middle of code 5, so CF is now 7.0 um,
   which moves the band about 5 MHz down and gave 14.7 MHz at ss_cold and 12.6 MHz at ff_hot.
   The CI run of commit 3534810 gave 12.6 to 21.4 MHz over the four corners.
   The code that covers the band tunes over 125 to 153 MHz on the extraction, against 155 to
   185 MHz on the schematic, because the wiring at the varactor gates dilutes their swing.
   The estimated wire loads of the schematic (CW capacitors on the tank, source and gate nodes)
   are gone, since every bench of the macro now runs the extraction.

Inner nets named in the layout
   Magic named the inner nets of the extraction after their position (m1_n45300_9268#), so the
   wake bench's probes of the source, gate, varactor and bank nets and the phase-noise bench's
   search for its sources by their nets had nothing to find. The layout script labels each
   of those nets on its metal, without a port, and the extraction keeps the schematic's names.

Varactor well enclosure
   The generator's varactor units enclose their poly heads with only 0.015 um of n-well, and
   Magic's full rules ask for 0.15 um (varac.5), 1120 errors over the four arrays. Each
   column of seven units now shares one longer well, and the substrate ring around each array
   is drawn from the kit's guard-ring procedure 0.65 um outside the wells instead of by the
   generator, whose own ring left no room for the larger wells.

Dummy fingers left in LVS
   Dummy fingers whose gates sat on the gate bar of their array were compared as extra devices
   (19 nfets in the layout against 11 in the schematic). Each dummy gate is now tied to its
   outer stripe, so gate, source and drain share one net and the dummy is dropped.

Varactor units in LVS
   The schematic writes each varactor as one instance with VM = 140, which netgen compares as
   one unit of 5 um against 140 drawn units. LVS reads a second netlist of the core, written
   in the kit symbols' LVS form, where the varactor is one instance with m = 140. The
   simulation netlist is unchanged.

Run time of the extracted core
   With its 560 varactor units as separate instances, the extracted core had not reached 3 ns
   of its bench after 17 minutes at tt, because every unit carries the model's nonlinear
   charge and resistance. The extraction now writes identical parallel devices as one instance
   with m = count. For the varactor this gives exactly the admittance of 140 instances at
   2.44 GHz, and the bench takes 57 to 72 s a corner.

Varactor mismatch in the extraction
   In the extraction each varactor is one instance with m = 140, and the kit's model divides
   its mismatch by vm alone, so all 140 units take the draw of one unit, about 12 times the
   spread of the drawn array. In a signoff sim of the quad bench at tt and VTUNE 0, with CF at
   6.6 um and stopped after nine seeds, I led Q by 85.0 to 104.6 deg. Seed 2 gave 104.6 deg, and
   92.4 deg with the same netlist and seed written with vm = 140. The sign-off match counts
   only m as a multiplier, and refused an extraction with vm = 140 against the LVS netlist's
   m = 140 as one 5 um unit against 700 um, so for a while a bench of the project's own
   (quad_units) rewrote the varactor lines of the simulated netlist from m to vm and stood in
   for the row. layout/extract.tcl now writes a second extraction with vm = count on the
   varactors, and make writes the LVS netlist the same way (build/lvs/qvco_core.units.spice),
   so the two match one for one; the macro's benches simulate that pair, and the drawn core's
   own sign-off keeps the m form for netgen and the extraction match. The quad bench on the
   pair gave the leads of quad_units for the same seeds, 91.025 and 92.877 deg for samples 1
   and 2 at tt and VTUNE 0 (signoff sim, 2026-12-23), against 91.0251 and 92.8776 deg in
   the mismatch record of commit a0df814, so quad_units and its row were removed and
   quadrature_mismatch is judged on the quad bench itself.

Varactor terminal capacitance under vm
   The kit's varactor model scales its charge and gate resistance by vm, but not its two
   0.15 fF capacitors from each terminal to the substrate, so one instance with vm = 140
   carries 0.15 fF where 140 units, or m = 140, carry 21 fF. In the CI run of 518074d, the
   first on the vm extraction, the tuning margin read 17.9 MHz at ff_hot against 12.6 MHz in
   the CI run of 3534810 on the m form. The schematic, written with VM = 140, lacks the same
   21 fF at each varactor's gate node, and so did quad_units and the mismatch record made
   with it at a0df814. The vm extraction now adds the other 139 units' 20.85 fF at each
   terminal as a capacitor. With them the quad bench at ss_hot gave the leads and swing of the
   m form to the last digit printed (92.907, 92.736 and 92.975 deg at VTUNE 0, 0.9 and 1.8 V,
   1.6335 V), and the tuning margin at ff_hot read 12.58 MHz (signoff sim, 2026-12-24).

Magic's device merge
   Merging the fingers with Magic's own ``ext2spice merge`` passed LVS but moved the oscillation
   to 2.13 GHz with 0.17 V swing and a lead of 131 degrees at tt, against 2.29 GHz, 0.50 V and
   92 degrees with the fingers apart. Its merged instances carry zero junction area on some
   and the summed area of many fingers on others, and the cause was not traced further. Only
   devices that are identical line for line are merged now.

Via enclosure on gate bars
   A via on a 0.23 um gate bar had metal beyond it on one side only, which KLayout's rules
   reject (via.5a, m2.5) because they ask for 0.085 um on two adjacent edges. The bars run 0.1 um
   beyond every via, and the metal is widened away from the diffusion where a via sits above
   the fingers.
