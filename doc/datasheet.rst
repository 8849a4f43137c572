ticquad datasheet
=================

ticquad is a 2.4 GHz quadrature LO hard macro on SKY130 for a receiver that sleeps between
packets. Two current-reuse Colpitts cores, each a stacked nfet_01v8/pfet_01v8 branch on one tail
current, are locked in quadrature by capacitors into their source nodes, with one inverted path,
so that I leads Q. Four inverter buffers drive the gates of two passive mixer switch quads. A
bias cell with fast charge, an amplitude detector with a StrongARM comparator and a
SystemVerilog wake-up sequencer raise READY once the LO is valid, within 250 ns of EN.

The QVCO core is a drawn block (layout/qvco_core.tcl). The tank inductors, 2 nH differential
with a Q of 10, are outside the macro and are placed by you.

Block diagram
-------------

::

    IREF ──► bias_cell ──► VTAIL, VBP, VVAR, VBN, BIAS_OK
               ▲ bias_en, fast_charge
               │
    REFCLK ─► wake_sequencer ─► ready ─► AND EN ─► READY
    EN ─────►   ▲ det, BIAS_OK
                │
            strongarm ◄── amp_detector ◄── IP IN QP QN (tank nodes)
                                           │
    VTUNE, BANK[2:0] ──► qvco_core (I core + Q core + coupling) ◄─► 2 × tank inductor
                                           │
                            4 × lo_buffer ──► LO_IP LO_IN LO_QP LO_QN ──► mixer gates

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - Analog supply and ground
   * - VDDD
     - supply
     - Supply of the interface gates and the sequencer
   * - IREF
     - input
     - 20 uA reference current into the macro, off in power-down
   * - REFCLK
     - input
     - 40 MHz reference clock, gated off inside the macro while EN is low
   * - EN
     - input
     - Enable, asynchronous to REFCLK, low for power-down
   * - READY
     - output
     - Rises once I/Q are valid after EN, and falls with EN through a gate or when IREF is lost.
       It does not watch the LO after it rises.
   * - VTUNE
     - input
     - Varactor control, 0 to 1.8 V
   * - BANK0 to BANK2
     - input
     - Static capacitor bank code, BANK2 the most significant bit
   * - LO_IP, LO_IN, LO_QP, LO_QN
     - output
     - Mixer gate drives, held low in power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - VDDA, VDDD
     - 1.71 to 1.89 V, independently
   * - Junction temperature
     - -40 to 85 C
   * - IREF
     - 20 uA, present within 20 ns of EN for the 250 ns wake-up (see Wake-up)
   * - REFCLK
     - 40 MHz, running whenever EN is high
   * - Load of each LO pin
     - The gate of one side of a passive mixer switch quad of nfet_01v8, W = 10 um, L = 0.15 um
   * - Tank inductors
     - 2 nH differential, Q of 10 at 2.44 GHz, one across IP/IN and one across QP/QN

Results
-------

The figures come from the ``signoff run signoff/ticquad.toml`` inside ``.ci/run`` on a clean
clone of commit 43d8738, on 2026-12-24, at the four corners tt (1.80 V, 27 C), ss_cold (1.71 V,
-40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C), unless another run is named. In every
transistor bench the QVCO core is its layout, extracted with wiring capacitance, and the other
blocks are their schematics (view "extracted"). The model rows come from the model bench, which
compares the Verilog-A model with the same blocks. The worst corner is given.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 12 16

   * - Row
     - Limit
     - Worst figure
     - Where
     - View
   * - Function of the whole macro
     - 1
     - 1
     - every corner
     - extracted
   * - Wake-up, EN to READY with the frequency settled
     - at most 250 ns
     - 201.6 ns
     - ss_hot
     - extracted
   * - Tuning margin over 2.400 to 2.4835 GHz, ends timed 100 ns (VTUNE 0) and 200 ns (1.8 V)
       into a held run
     - at least 0 MHz
     - 24.3 MHz
     - ss_cold
     - extracted
   * - I leads Q, VTUNE 0, 0.9 and 1.8 V
     - 85 to 95 deg
     - 90.9 to 93.5 deg
     - ss_hot
     - extracted
   * - I leads Q over 16 mismatch seeds, VTUNE 0 and 1.8 V
     - 85 to 95 deg
     - 90.7 to 93.4 deg
     - tt
     - extracted
   * - Phase noise at 1 MHz, estimate
     - at most -106 dBc/Hz
     - -115.8 dBc/Hz
     - ff_hot
     - extracted
   * - Smallest swing at the mixer gates
     - at least 1.4 Vpp
     - 1.64 Vpp
     - ss_hot
     - extracted
   * - Active VDDA power
     - at most 22 mW
     - 15.01 mW
     - tt
     - extracted
   * - Power-down VDDA current, IREF off
     - at most 1 uA
     - 0.062 uA
     - ff_hot
     - extracted
   * - Bias release to tail within 2%
     - at most 50 ns
     - 42.0 ns
     - ss_cold
     - extracted
   * - Model frequency against the transistors at mid-tune, see Behavioural model
     - at most 1%
     - 0.15%
     - ss_cold
     - model
   * - Bank bit weights against the binary code
     - at most 10%
     - 0.79%
     - tt
     - extracted
   * - Sequencer testbench, failed checks
     - 0
     - 0
     - RTL
     - Icarus
   * - Sequencer through the stock flow, worst slack with a 5% derate
     - at least 0 ns
     - 0.154 ns
     - ff_n40C_1v95
     - sky130hd

Wake-up
-------

EN releases the bias at once. The bias cell raises BIAS_OK once it mirrors IREF, 17.7 to
22.6 ns after both EN and IREF are there (bias bench, four corners, in the CI run of dc0e16f).
The sequencer synchronises BIAS_OK to REFCLK, keeps the fast charge on until two REFCLK cycles
after that, and clocks the comparator on each falling REFCLK edge from then on. READY rises
after the detector has seen the LO on five rising edges in a row. It falls at once when EN or
BIAS_OK falls, and a new wake-up then starts from the beginning.

.. image:: datasheet_wakeup.png

The plot shows the wake bench at tt (signoff sim at commit 8721a6a, 2026-12-24, plotted by
doc/plot_datasheet.py as ``make datasheet-plots`` does): a first wake-up with EN just after a
REFCLK edge, 600 ns of operation, 100 ns of power-down, and a second wake-up with IREF 20 ns
after EN. The wake-up figure of that run was 201.6 ns, as in the CI run of 43d8738, which has the
faster varactor bias that the plot's run predates. The LO pins are not valid before READY.
While the buffers' self-bias settles they can sit high for tens of nanoseconds, and in the
second wake-up they pulse before the oscillation has built up.

The 250 ns wake-up holds when IREF arrives within 20 ns of EN. IREF may arrive later, or go
away and come back while EN is high. READY then rises about 200 ns after IREF arrives, and only
with the LO valid: with IREF 129 ns after EN it rose 195.6 ns after IREF at all four corners
(late_iref bench, signoff sim on 2026-12-24).

Tuning
------

You select the bank code that covers the band at your corner, and a loop around the LO drives
VTUNE. The curves below are the model's, fitted at each corner to the transistor runs of the
model bench (see Behavioural model). Between the points of the fit they follow the model's
tanh C-V curve, so read them as a guide to the code choice, and take the margins from the tuning
row. That row times each end with the code and VTUNE held from the start, 100 ns (VTUNE 0) and
200 ns (1.8 V) into the run, for the code that the bank search picks and its two neighbours. The
frequency is then still rising slowly, because the pfet gate bias VBP settles through its filter
over microseconds. After a wake-up the fast charge leaves VBP near its final level, so the low
end of each code runs higher than the row reads, and a margin set by the low end is smaller than
the one given. The widest margins were 24.4 MHz (tt, code 4), 24.3 MHz (ss_cold, code 2),
27.6 MHz (ss_hot, code 2) and 28.5 MHz (ff_hot, code 5) in the CI run of 43d8738.

.. image:: datasheet_tuning.png

The curves were plotted from the record of ``make model-curves`` at commit 9a6c98f, before the
faster varactor bias, and have not been made again. The model fitted in the CI run of 43d8738
runs within 7 MHz of that record at mid-tune.

Use a code that covers the band. At ss_hot, code 7 with VTUNE at 0 V does not oscillate: with
the largest tank capacitance the loop gain is below one, and a kick rings down. The other codes
have not been checked for start-up away from the band.

At mid-tune (code 4, VTUNE 0.9 V) the transistors run at the frequencies below, and the
model's curves give the tuning gain and the bank step there (the model bench in the CI run of
43d8738). The gain is that of a slow change of VTUNE, with the varactor gates
settled, and it is largest at mid-tune because the C-V knee lies near it.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Code 4 at VTUNE 0.9 V
     - Tuning gain at mid-tune
     - Bank step at mid-tune
   * - tt
     - 2414.1 MHz
     - 303 MHz/V
     - 2.16%
   * - ss_cold
     - 2378.5 MHz
     - 192 MHz/V
     - 2.41%
   * - ss_hot
     - 2377.5 MHz
     - 199 MHz/V
     - 2.38%
   * - ff_hot
     - 2447.7 MHz
     - 223 MHz/V
     - 1.93%

After each wake-up the frequency at mid-tune moves by a few tenths of a percent before it
settles. The swing pulls the varactor gates off their bias as it grows, and they return through
their 3.0 kohm bias resistors and the VVAR divider. Started from its operating point at ss_cold,
code 4, VTUNE 0.9 V, with a 3 fC kick, the core ran at 2387.8 MHz 20 ns after the start and at
2378.2 MHz after 200 ns, and moved less than 0.01% in 20 ns from 150 ns on (the model bench's
block deck run by hand for 350 ns, 2026-12-24). Before the varactor bias was made faster, the
same start at tt moved by 1.1% over 350 ns. The wake-up row is met, because READY rises only
once the frequency is within 0.5% of its value 600 ns after EN, but a loop that locks the LO
must follow this drift during the first 150 ns or so of a packet.

Quadrature
----------

I leads Q by 90.9 to 93.5 deg at the three VTUNE points of the quadrature row, over all four
corners, with the drawn core extracted and the blocks in their normal state after the fast
charge (CI run of 43d8738). Over the 16 mismatch seeds of the CI at tt it leads by 90.7 to
93.4 deg. The plot shows the lead of every mismatch sample of the record made by ``make
mismatch`` (commit 69230e7, 2026-12-24): 64 seeds at tt and 16 at ss_cold and ff_hot, at VTUNE
0 and 1.8 V, where the largest lead, 94.575 deg, is at ss_cold, VTUNE 0. That record is older
than the present varactor bias and quadrature bench, which timed the lead during the fast
charge, and has not been made again.

.. image:: datasheet_quadrature.png

The lead depends on the magnetic coupling between the two tank inductors, which are outside the
macro. The largest coupling that keeps the quadrature row has not been measured yet, so place
the two inductors as far apart as your floorplan allows.

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate, -115.8 dBc/Hz at ff_hot, the worst corner,
against the -106 dBc/Hz limit (CI run of 43d8738). ngspice has no periodic noise analysis and its
devices are silent in transient, so the estimate combines the impulse sensitivity function
(ISF) of each noise source with its stationary density from ``.noise`` at the bias point, in
Hajimiri's expression for the sideband noise. The mean of each ISF, which converts flicker noise
and low-frequency noise, comes from the static frequency shift of a held DC current at the
source. The harmonics come from charge injected at six phases of the cycle. The sources are the
core's nfets and pfets, their tails, the nfet source resistors, the tank losses, the nfet gate
divider, and the three bias lines into the core (VTAIL, VBP and VVAR), each with its own
density at the core's port.

The estimate has these limits. The densities are taken at the bias point and are not modulated
by the swing, so the cyclostationary noise of the core devices is approximated. VDDA is not a
source, and neither are the varactor gate resistors and the bank bias resistors on their own.
VVAR is two thirds of VDDA from a divider with a 0.47 kohm source, so noise on VDDA reaches the
varactor gates, and you should keep VDDA clean at the offsets of interest.

Power
-----

The figures are those of the CI run of 43d8738.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Mode
     - Figure
     - Where
   * - Active, VDDA, LO into the mixer loads
     - 15.01 mW, at most 22 mW
     - tt
   * - Power-down, VDDA, IREF off
     - 0.062 uA, at most 1 uA
     - ff_hot
   * - Power-down, VDDD, REFCLK running
     - 0.89 uA
     - ff_hot

In power-down the tails and core devices are clamped off, the buffers hold the LO pins low, the
comparator rests in precharge with its clock stopped, the detector filter is discharged and IREF
floats. REFCLK is gated at the pin, so nothing switches inside the macro.

Layout
------

The QVCO core is drawn by one Magic script from the kit's device generators, with the Q core a
mirror image of the I core and the tail pair interleaved along one finger array. It is DRC
clean in KLayout with the kit's deck and matches its schematic in netgen. Magic's full rules
report licon.16 once on each varactor unit, which a lone unit drawn by the kit's own generator
also gives; that item stays open in signoff/pending.

.. image:: qvco_core_layout.png

Behavioural model
-----------------

model/ticquad.va is a Verilog-A model of the macro for system simulation, compiled by OpenVAF
(``make`` writes build/model/ticquad.osdi). It has the macro's pins but IREF, REFCLK and READY,
and stands for the macro once IREF is present: EN releases the bias, the tank swing grows from
rest and limits, and the four LO pins give the buffers' squared outputs with Q lagging I by the
fitted lead. It is written with ``ddt`` and static expressions only. Load it in ngspice with
``pre_osdi build/model/ticquad.osdi`` in a control section and instantiate it as an OSDI
device::

    nlo VDDA VSSA EN VTUNE BANK0 BANK1 BANK2 LO_IP LO_IN LO_QP LO_QN ticquad_tt
    .model ticquad_tt ticquad_model cap_fixed=... cap_step=... lead=...

Run the transient with ``uic``, since the model's phase has no operating point.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Parameter
     - Meaning
   * - inductance
     - Differential tank inductance, 2 nH
   * - cap_fixed, cap_step
     - Tank capacitance at code 0 with the varactors at their centre, and the bank step a code
   * - cap_varactor, vtune_mid, vtune_width
     - Half the varactor swing, and the centre and width of its tanh C-V curve against VTUNE
   * - quality
     - Loaded Q of the tank, which sets its decay before the bias has settled
   * - bias_time
     - Time constant of the bias after EN
   * - growth_rate, swing, swing_rest
     - Growth rate of the swing with the full bias, its settled differential peak, and the rest
       level from which it grows
   * - lead
     - Phase by which I leads Q, in degrees
   * - logic_threshold, squaring
     - Threshold of EN and BANK, and the tank swing that swings an LO pin by 76% of VDDA

The frequency is 1/(2 pi sqrt(L C)) with C = cap_fixed + cap_step code - cap_varactor
tanh((VTUNE - vtune_mid) / vtune_width). The swing a grows as da/dt = (r - g a^2 / A^2) a, where
g is growth_rate, A is swing and r rises from -w/2Q to g as the bias settles.

The model bench (``model``, in CI at every corner) fits these parameters to block runs of the
macro's analog blocks with the drawn core extracted: code 0 at VTUNE 0, 0.6, 1.2 and 1.8 V for
the varactor curve, code 7 at VTUNE 1.8 V for the bank step, and a wake-up of the whole macro from EN
for the bias time, growth rate and rest level. It then runs the compiled model at code 4,
VTUNE 0.9 V and compares its frequency with the transistors at that point, which is not in the
fit. Every transistor point starts from its operating point with the code and VTUNE held, and is
timed once its frequency moves less than 0.01% in 20 ns.

The bench's figures at each corner, from the CI run of 43d8738, are below. The half-swing times are taken from EN, in the macro's wake-up for the
transistors and in the model's own run for the model.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 10 12 12 22

   * - Corner
     - Model at code 4, VTUNE 0.9 V
     - Transistors
     - Error
     - I leads Q
     - Growth time constant
     - Half swing, model and transistors
   * - tt
     - 2410.8 MHz
     - 2414.1 MHz
     - 0.14%
     - 91.6 deg
     - 2.17 ns
     - 49.3 and 49.3 ns
   * - ss_cold
     - 2381.9 MHz
     - 2378.5 MHz
     - 0.15%
     - 92.6 deg
     - 2.22 ns
     - 56.0 and 55.9 ns
   * - ss_hot
     - 2379.0 MHz
     - 2377.5 MHz
     - 0.06%
     - 93.2 deg
     - 7.14 ns
     - 100.9 and 100.9 ns
   * - ff_hot
     - 2445.7 MHz
     - 2447.7 MHz
     - 0.08%
     - 91.0 deg
     - 2.81 ns
     - 46.0 and 45.9 ns

runs/model_curves.txt holds the fitted parameters of each corner, and the curves of the Tuning
section. The model gives the settled frequency, so it leaves out the drift after a wake-up that
the Tuning section describes, and between the fitted points its C-V curve is a tanh, which at
ss_cold reads 0.15% high at mid-tune, where the knee is sharper and lower than at tt.
