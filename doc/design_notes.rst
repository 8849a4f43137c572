Design notes
============

Each note records a failure met while the first circuit was built, with its cause and its fix.
The figures come from single ngspice runs at the corner named, on the schematic.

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

Frequency drift on the second wake-up
   The varactor gates took their bias VVAR from a 3 x 30 kohm divider, a 20 kohm source for
   about 22 pF of varactor nodes, so VVAR drifted by tens of millivolts for several hundred
   nanoseconds after each release, pushed by the tank common mode through the coupling
   capacitors. On the second wake-up the frequency started 1.6% above its first-wake value and
   was still 0.9% high at the end of the run, so the function row failed at tt. The divider is
   now 3 x 2.1 kohm with a 30 um hvt switch, a 1.4 kohm source that draws 0.3 mA more, and the
   second wake-up settles within 0.5% 119 ns after EN at tt.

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

Start-up set by the bias release, not by the kick
   The wake bench kicks the tank with sqrt(kT C) charge once the tail is within 2%, 45 ns after
   EN. The run of make kick-scaling (runs/kick_scaling.txt) scaled that kick by 0.1 and 10 and
   moved neither wake_ns nor the time at which the tank reaches 0.1 Vpp, where a kick that
   started the oscillation would move them by about 21 ns, growth time constant times ln 10.
   The cause is the bias release itself. The tank nodes sit on the pfet and the nfet side of
   one branch, so the common-mode step at release leaves about 1 mV across the tank 20 ns after
   EN, twenty times the kick, and that step grows into the oscillation while the tail settles.
   This excitation is a deterministic part of the circuit and not a numerical artefact, but it
   means that wake_ns does not show the kick's effect. A smaller release step, or a kick placed
   before the tail has gain, is needed before the kick can be shown to start the oscillation.

Sequencer output at the operating point
   d_cosim holds its outputs at 0 during the operating point, so the macro is in power-down at
   time 0 even with EN high. Every macro deck releases the bias in the transient and waits for
   the tail before the kick.

Phase noise estimate and the injection window
   The mean of each sensitivity function (c0) carries the flicker noise of the core nfets,
   whose corner is near 100 MHz, so it sets the estimate. Measured 2.5 ns after 10 fC
   injections spaced 4 ns apart, the mean was still mixed with the relaxation of the amplitude
   and of the I/Q phase difference, and the estimate at ff, 85 C read -113.6 dBc/Hz. With 30 fC
   spaced 5 ns apart and measured after 3 ns it reads -110.8 dBc/Hz, while tt moved by 0.1 dB.
   Treat the estimate as good to a few dB.

Noise density of the tank inductor
   The densities were first taken through a 1 ohm sense resistor, which is not small against the
   inductor's 3.07 ohm series loss, so the tank's low-frequency density read 40% low. The sense
   resistor is now 1 mohm for every source.

Bank switching during a run
   A bank bit that turns on during a transient waits for its switch ends to discharge through
   their 20 kohm bias resistors, so a frequency timed a few nanoseconds later is wrong. The bank
   searches only turn bits off during a run, and the tuning bench covers the codes in three such
   chains.

Wake-up sequencer
-----------------

Clear missed by a short sleep
   A clear taken on REFCLK edges misses an EN low pulse that falls between two edges, and a
   sleep during which REFCLK is stopped. The state machine then stays ready and READY returns
   as soon as EN rises, with no oscillation. Copies with a synchronously cleared synchroniser or
   state machine passed seq_normal and failed seq_short_low and seq_clock_stopped. Every flop is
   now cleared asynchronously while EN is low, and the clear is released through the two-flop
   synchroniser. Only the synchroniser sees the release, because every other flop holds its
   reset value until en_sync has risen, so recovery and removal of this clear can stay untimed.
   The first synchroniser flop loads a constant 1 rather than EN, because Verilator reports
   SYNCASYNCNET when EN is both the clear and flop data.

Fast charge ended by the synchroniser
   With EN just before a REFCLK edge the synchroniser sees EN after 25 ns, which is all the time
   the tail needs at ss, 85 C. fast_charge now stays high for two more REFCLK cycles, which the
   self-limiting fast-charge path tolerates.

d_cosim library build
   vlnggen names the library after the first source that ends in .v, so the wrapper keeps that
   suffix; a wrapper named .sv gave no usable library. vlnggen also exits 0 when Verilator or the
   compiler fails, so make removes the old library first and fails if no new one appears.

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
   the same current density, RECT has two RC sections and THR one fast section, so RECT lags any
   common-mode movement more than THR does. Capacitors across the CM-sense resistors and a
   replica of twice the size both failed the same case.

Comparator kickback
   Each evaluation kicks about 70 mV of common-mode charge onto RECT and THR, which moves the
   trip seen at DET by up to 3% of 0.35 Vpp from the static RECT = THR point. The last RECT
   section and the THR filter have equal capacitors so that the rest of the kick is common mode.

Layout
------

The core is drawn by one Magic script from the kit's device generators, with the Q core a
mirror image of the I core. A plot of the drawn core is made by ``make layout-plot``.

.. image:: qvco_core_layout.png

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
