# ticquad

ticquad is a 2.4 GHz quadrature LO hard macro on SKY130 for a receiver that sleeps between packets. Two current-reuse Colpitts cores, each a stacked nfet_01v8/pfet_01v8 branch on one tail current, are locked in quadrature by capacitors into their source nodes, with one inverted path, so that I leads Q. Four inverter buffers drive the gates of two passive mixer switch quads. A bias cell with fast charge, an amplitude detector with a StrongARM comparator and a SystemVerilog wake-up sequencer raise READY once the LO is valid, within 250 ns of EN.

```
 IREF ──► bias_cell ──► VTAIL, VBP, VVAR, VBN, BIAS_OK
            ▲ bias_en, fast_charge
            │
 REFCLK ─► wake_sequencer (d_cosim) ─► ready ─► AND EN ─► READY
 EN ─────►   ▲ det, BIAS_OK            │ det_clk_en AND NOT REFCLK
             │                         ▼
         strongarm ◄── amp_detector ◄── IP IN QP QN (tank nodes)
                                        │
 VTUNE, BANK[2:0] ──► qvco_core (I core + Q core + coupling) ◄─► 2 × tank_inductor (2 nH, Q = 10)
                                        │
                         4 × lo_buffer ──► LO_IP LO_IN LO_QP LO_QN ──► 2 × mixer_quad (load)
```

## Results

Every figure below comes from the `signoff run signoff/ticquad.toml` inside `.ci/run` on a clean clone of commit 43d8738, on 2026-12-24, at the four corners tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). The QVCO core in every bench is its layout, extracted with wiring capacitance (layout/qvco_core.tcl), and the other blocks are their schematics; signoff's table marks the rows "met on the schematic", and its notes name the blocks that it simulated from their schematics, every block but qvco_core. The worst corner is given. The phase noise is an estimate from the impulse sensitivity function, as the specification asks: Gamma means from static frequency shifts, harmonics from charge injection, and the bias lines as sources of their own.

| Row | Limit | Worst figure | Where |
| --- | --- | --- | --- |
| Function of the whole macro | 1 | 1 | every corner |
| Tuning margin over 2.400 to 2.4835 GHz, ends timed 100 ns (VTUNE 0) and 200 ns (1.8 V) into a held run | at least 0 MHz | 24.3 MHz | ss_cold |
| Phase noise at 1 MHz, estimate | at most -106 dBc/Hz | -115.8 dBc/Hz | ff_hot |
| I leads Q, Q-leading start, VTUNE 0, 0.9, 1.8 V | 85 to 95 deg | 90.9 to 93.5 deg | ss_hot |
| I leads Q, 16 mismatch seeds, VTUNE 0 and 1.8 V | 85 to 95 deg | 90.7 to 93.4 deg | tt |
| I leads Q at the tank nodes of the drawn core alone, Q-leading start (signoff/qvco_core.toml) | 85 to 95 deg | 91.8 to 92.9 deg | ss_cold |
| Wake-up, EN to READY with frequency settled | at most 250 ns | 201.6 ns | ss_hot |
| Power-down VDDA current, IREF off | at most 1 uA | 0.062 uA | ff_hot |
| Active VDDA power | at most 22 mW | 15.01 mW | tt |
| Smallest swing at the mixer gates | at least 1.4 Vpp | 1.64 Vpp | ss_hot |
| Bias release to tail within 2% | at most 50 ns | 42.0 ns | ss_cold |
| Behavioural model frequency against the transistors at mid-tune | at most 1% | 0.15% | ss_cold |
| Bank bit weights against the binary code (tt) | at most 10% | 0.79% | tt |
| Sequencer testbench, failed checks | 0 | 0 | RTL in Icarus |
| Sequencer reset test, unknown outputs | 0 | 0 | RTL in Icarus |
| Sequencer through the stock flow, routing and DRC violations | 0 | 0 | sky130hd |
| Sequencer worst setup or hold slack, 5% derate | at least 0 ns | 0.635 ns (slow), 0.154 ns (fast) | ss_n40C_1v60, ff_n40C_1v95 |
| Wake-up, stretch | 160 ns | 201.6 ns, missed | ss_hot |
| Phase noise, stretch | -112 dBc/Hz | -115.8 dBc/Hz | ff_hot |

The kit's varactor model spreads its mismatch over its vm units only, so the macro's benches simulate an extraction with each varactor written with vm = 140, against an LVS netlist written the same way (layout/extract.tcl, mk/layout.mk). Until commit 47212ab the extraction wrote m = 140, which gives all 140 units the draw of one unit, and in the CI run of 3534810 the quadrature_mismatch row read 83.4 to 104.7 deg (design notes, Layout).

Rows of the project's own, in the same run: the largest gate, drain and source voltage difference of any core device over both wake-ups, 1.929 V at ff_hot, and 1.922 V over a wake-up with IREF 129 ns after EN, which runs at ff_hot only, both at most 1.95 V, the kit's rating for 1.8 V devices; the detector's margin at zero swing, 38.9 mV at ff_hot (at least 29 mV, five sigma of the comparator's spread), and at the smallest final swing, 58.9 mV at ss_hot (at least 33 mV); READY low in a wake-up with both tanks damped, over 16 seeds, and with no IREF; READY rising only with the LO valid when IREF arrives 129 ns after EN (ff_hot); VDDD current in power-down with REFCLK running, 0.89 uA at ff_hot (at most 1.2 uA); gated REFCLK pulses at least 12.5 ns. `make crossings` ran the block benches, the quadrature bench, one wake-up and one wake-up with IREF late at eight crossings of the supply, temperature, process and passive ranges, on the extracted core (runs/crossings.txt, commit 5a51146, 2026-12-24, before the varactor bias, the quadrature bench and the tuning bench of commits 59fbf02 to 311b12d). Every row was met but one: bias_start read 51.12 ns at ff, 85 C, VDDA 1.89 V, VDDD 1.71 V with low resistors and capacitors, against at most 50 ns, because the tail current overshoots by 2.8% there. It stays open in signoff/pending with the three widths of the VTAIL pass that were tried (design notes, Bias cell).

The behavioural model (model/ticquad.va, Verilog-A through OpenVAF) gives the frequency against VTUNE and bank code, the start-up envelope after EN and the quadrature lead. The model bench fits it at each corner to block runs of the macro's analog blocks, with each frequency timed once it has settled, and compares it with the transistors at code 4, VTUNE 0.9 V, a point outside the fit. The record of `make model-curves` (runs/model_curves.txt) holds the model fitted at each corner, with its parameters and curves. The datasheet (doc/datasheet.rst) describes the macro for its user, with the tuning curves, the wake-up and the quadrature over the mismatch sample.

Four planted faults are checked by CI: the count that ignores det fails logic_bench, the two coupling faults of the drawn core fail its LVS and its quadrature row, and the bank LSB drawn at the size of bit 1 fails bank_weights (86.2% at tt in that CI run; in signoff sim on a patched copy of commit 3b94059 it also moved the model's bank step at mid-tune from 2.16% to 2.46% and its error at code 4 from 0.09% to 1.43%).

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDDA, VSSA | supply | Analog supply, 1.71 to 1.89 V |
| VDDD | supply | Supply of the sequencer interface gates, 1.71 to 1.89 V |
| IREF | input | 20 uA reference current into the macro, off in power-down, present within 20 ns of EN for the 250 ns wake-up |
| REFCLK | input | 40 MHz reference clock |
| EN | input | Enable, asynchronous to REFCLK, low for power-down |
| READY | output | Rises once I/Q are valid after EN, and falls with EN through a gate or when IREF is lost. It does not watch the LO after it rises. |
| VTUNE | input | Varactor control, 0 to 1.8 V |
| BANK0 to BANK2 | input | Static capacitor bank code |
| LO_IP, LO_IN, LO_QP, LO_QN | output | Mixer gate drives, held low in power-down |

## Wake-up

EN releases the bias at once. The bias cell raises BIAS_OK once it mirrors IREF, 17.7 to 22.6 ns after both EN and IREF are there (bias bench, four corners, in the CI run of dc0e16f). The sequencer synchronises BIAS_OK to REFCLK, keeps the fast charge on until two REFCLK cycles after that, and clocks the comparator on each falling REFCLK edge from then on. READY rises after the detector has seen the LO on five rising edges in a row. It falls at once when EN or BIAS_OK falls, and a new wake-up then starts from the beginning.

The 250 ns wake-up of the specification holds when IREF arrives within 20 ns of EN, which is the case of the wake bench's second wake-up. IREF may arrive later, or go away and come back while EN is high. READY then rises about 200 ns after IREF arrives, and only with the LO valid: with IREF 129 ns after EN it rose 195.6 ns after IREF at all four corners, with the frequency settled and every mixer gate swinging (late_iref bench, signoff sim on 2026-12-24, and at ff_hot in CI). In general READY follows IREF by the time BIAS_OK takes, two REFCLK edges for the synchroniser, one period for the comparator's decision and its sample, and four counted periods, plus one period more where the LO crosses the detector threshold after the first decision.

You select the bank code that covers the band at your corner. The benches find it the same way, from the frequency at three settings: code 7 and code 0 at VTUNE 0, and code 0 at 1.8 V. At the four corners the code with the widest margin was 2 (ss_cold, ss_hot), 4 (tt) and 5 (ff_hot).

## Using the project

The project needs these tools on the PATH: `signoff` (the project's sign-off command), xschem, ngspice 45 with its vlnggen script, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD, Magic, Netgen and KLayout, GNU time, and Python 3 with its venv module. The sequencer's flow runs the stock OpenROAD-flow-scripts in $FLOW_HOME on the platform sky130hd. The PDK is sky130A under $PDK_ROOT. make builds a Python environment under build/venv from requirements.txt (numpy, pytest, from PyPI), and the tests, the posts and the command benches run in it. make also compiles the behavioural model, model/ticquad.va, with OpenVAF into build/model/ticquad.osdi. The datasheet's plots need matplotlib, which `make datasheet-plots` installs into the same environment from doc/requirements.txt.

Build everything and run the typical wake-up of the whole macro:

    make wake-tt

Run the tests:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/: ticquad.toml, the whole macro on transistors with the QVCO core extracted, and qvco_core.toml, the drawn QVCO core alone with its DRC, LVS, extraction and quadrature row. Only a run whose last line is SIGNOFF PASS is signed off. Until the open items are built, the runs end SIGNOFF OPEN. `.ci/run` installs what CI uses, builds everything, runs the tests and the sign-off and prints signoff/pending.

`make layout` draws the QVCO core with Magic from the kit's device generators (layout/qvco_core.tcl) into build/layout/qvco_core.gds, writes its LVS netlist and its extraction with wiring capacitance, and the same two with each varactor's 140 units written as its model's vm, with the terminal capacitance that vm leaves out added, the pair that every bench of the macro simulates. The layout labels the inner nets that the benches probe, so the extraction keeps the schematic's net names. `make layout-plot` renders doc/qvco_core_layout.png from the GDS with KLayout's Python module ($PYTHON_EXE).

Four records are made outside CI, each with the commit and date of its run:

- `make crossings` runs the block benches (bias, sleep, noiref, damped, clock_gate, det_offset) and the quadrature bench at the eight crossings of signoff/offline/crossings.toml, the wake bench once at ss, -40 C, 1.71 V with low resistors and capacitors, and the late_iref bench once at ff, 85 C, VDDA 1.89 V, VDDD 1.71 V, where BIAS_OK rises soonest, into runs/crossings.txt. In its record READY rose 195.6 ns after the late IREF with the LO valid, and with no IREF the comparator never decided 1 at any crossing.
- `make mismatch` runs quad over 64 seeds at tt and 16 at ss_cold and ff_hot, at VTUNE 0 and 1.8 V, and wake over 8 seeds at ss_hot (signoff/offline/mismatch.toml), into runs/mismatch.txt with every sample's figure, on the extracted core. Its record of 2026-12-24 (commit 69230e7): I leads Q by 90.2 to 94.6 deg over the 64 values at ss_cold and ff_hot (the largest, 94.575 deg, at ss_cold, VTUNE 0, sample 13), with a sigma of at most 1.02 deg for each corner and VTUNE, and by 90.2 to 93.6 deg over the 128 values at tt, with a sigma of at most 0.78 deg; the smallest swing at the mixer gates 1.676 Vpp (ss_cold); wake 176.62 to 176.63 ns over the 8 seeds at ss_hot, a sigma of 0.0024 ns, with function 1 in each. Every row of the record was met. That record was made before the sequencer waited for BIAS_OK and before the quadrature bench ran the blocks from their operating point (commit 049179d), and has not been made again since.
- `make model-curves` runs the model bench at the four corners and records, with all that signoff printed, the frequency of the model fitted at each corner for every bank code at VTUNE 0 to 1.8 V in 0.1 V steps, in runs/model_curves.txt. The datasheet's tuning curves are plotted from it.
- `make kick-scaling` reruns the wake bench at tt with the start-up kick scaled by 0.1 and 10 and records wake_ns in runs/kick_scaling.txt. The kick moves nothing, because the bias release starts the oscillation; the design notes say so under Benches, with the wake-up that a start from noise alone would give.

`CORES=N` limits the first three to N cores. `make datasheet-plots` runs the wake bench at tt and draws the datasheet's wake-up, tuning and quadrature plots (doc/plot_datasheet.py) from that run, runs/model_curves.txt and runs/mismatch.txt.

## Benches

| Bench | Form | Content | Wall time a run | Runs in CI | CPU minutes in CI |
| --- | --- | --- | --- | --- | --- |
| quad | command | Bank search, then the analog blocks from their operating point started in the Q-leading mode, I lead and swing | 0.8 min | 48 | 33 |
| model | command | Model fit from held block runs (code 0 at four VTUNE points, code 7, the mid-tune point) and a wake-up of the macro, all at once, then the compiled model at mid-tune and along VTUNE | 6.3 min | 4 | about 44 |
| pnoise | command | Bias point, densities from .noise, held DC steps for the means, charge injection for the harmonics, bias-line densities | 18 min | 4 | 68 |
| wake | deck with post | Bank search, then two wake-ups of the whole macro with the sequencer in d_cosim, and the core's device voltages | 12 min | 4 | 44 |
| tune | command | Bank search on the blocks, then the searched code and its two neighbours held at VTUNE 0 and 1.8 V, all at once | 6.0 min | 4 | about 31 |
| late_iref | deck with post | Bank search, then one wake-up with IREF 129 ns after EN, the LO at READY and the core's device voltages | 5.9 min | 1 | 6 |
| bank | command | Frequency of codes 0, 1, 2, 4 and 7 at VTUNE 0, all at once, bit weights | 1.8 min | 1, and 1 under the planted bank fault | about 8 |
| damped | deck | Wake-up with both tanks damped, over 16 mismatch seeds | 20 s | 16 | 5 |
| core (qvco_core.toml) | deck with post | The extracted core alone with its inductors, bias and loads, Q-leading start | 62 s | 4, and 4 under the planted coupling fault | 4, and about 4 |
| det_offset | deck | Detector trip point at rest on the wake-up's tank common mode | 47 s | 4 | 3 |
| noiref | deck | Wake-up with no IREF and a comparator offset of each sign | 21 s | 8 | 3 |
| flow | command | The sequencer through the stock OpenROAD flow on sky130hd, then timed at the slow and fast Liberty corners | 61 s | 1 | 1 |
| bias | deck | Bias release with fast charge, tail current settling | 17 s | 4 | 1 |
| sleep | deck | Power-down VDDA and VDDD current, LO levels, REFCLK running | 8 s | 4 | 0.5 |
| clock_gate | deck | Gated REFCLK pulses over 24 EN phases | 6 s | 4 | 0.4 |
| logic | command | Self-checking sequencer testbench around a model of the analog side, and the reset test, in Icarus | under 1 s | 1, and 1 under the planted logic fault | under 0.1 |
| seq | deck | Sequencer in d_cosim: normal, short EN low, REFCLK stopped | under 1 s | 1 | under 0.1 |

The times are those of the sign-off run of 311b12d, whose benches are those of the run above, taken from the run folders' file times: the longest single run of each bench, and the sum over its runs, one thread each, with eight runs at once on an 8-core machine. For the model, tune and bank benches, whose block runs go all at once inside a run, the CPU minutes are estimates from their runs alone in signoff sim. The runs add up to about 250 CPU minutes. The whole of `.ci/run` took 2796 s (46.6 minutes) at eac4fdf, 2447 s at 311b12d, with the faster varactor bias, the quadrature bench on the blocks and the held tuning ends, and 2476 s at 43d8738, on a clean clone with an empty HOME, so it is still near or over its 40-minute target. The design notes (CI time) give what was tried and what is left.

## Layout of the tree

| Folder | Content |
| --- | --- |
| xschem/ | Leaf schematics: qvco_core, lo_buffer, bias_cell, amp_detector, strongarm, mixer_quad |
| spice/ | ticquad (the macro with its interface gates) and tank_inductor |
| rtl/ | wake_sequencer and its d_cosim wrapper |
| model/ | The behavioural model of the macro in Verilog-A |
| layout/ | Magic scripts: the drawn QVCO core and its extraction |
| benches/ | ngspice decks, the command benches, the sequencer's testbench and reset test (logic/) and the records script |
| flow/ | Settings, constraints and timing script of the sequencer's stock OpenROAD flow |
| measure/ | Measurement code: quadrature, wake-up time, device voltages, phase noise estimate |
| signoff/ | Sign-off configurations, the locked limits, the open items, and in offline/ the configurations of the records |
| mk/ | Make rules of the d_cosim library, the layout and the model |
| runs/ | Records made outside CI |
| doc/ | Datasheet, design review table, design notes, the plots and their generators |
| tests/ | Tests of the measurement code, planted faults |
