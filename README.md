# ticquad

ticquad is a 2.4 GHz quadrature LO hard macro on SKY130 for a receiver that sleeps between packets. Two current-reuse Colpitts cores, each a stacked nfet_01v8/pfet_01v8 branch on one tail current, are locked in quadrature by capacitors into their source nodes, with one inverted path, so that I leads Q. Four inverter buffers drive the gates of two passive mixer switch quads. A bias cell with fast charge, an amplitude detector with a StrongARM comparator and a SystemVerilog wake-up sequencer raise READY once the LO is valid, within 250 ns of EN.

```
 IREF ──► bias_cell ──► VTAIL, VBP, VVAR, VBN, BIAS_OK
            ▲ bias_en, fast_charge
            │
 REFCLK ─► wake_sequencer (d_cosim) ─► ready ─► AND EN ─► READY
 EN ─────►   ▲ det AND BIAS_OK         │ det_clk_en AND NOT REFCLK
             │                         ▼
         strongarm ◄── amp_detector ◄── IP IN QP QN (tank nodes)
                                        │
 VTUNE, BANK[2:0] ──► qvco_core (I core + Q core + coupling) ◄─► 2 × tank_inductor (2 nH, Q = 10)
                                        │
                         4 × lo_buffer ──► LO_IP LO_IN LO_QP LO_QN ──► 2 × mixer_quad (load)
```

## Results

Every figure below comes from the `signoff run signoff/ticquad.toml` inside `.ci/run` on a clean clone of commit 3fc1cd6, on 2026-12-22, on the schematic (no layout is drawn yet), with estimated wire loads, at the four corners tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C). The worst corner is given. The phase noise is an estimate from the impulse sensitivity function, as the specification asks, and its flicker term makes it good to a few dB.

| Row | Limit | Worst figure | Where | View |
| --- | --- | --- | --- | --- |
| Function of the whole macro | 1 | 1 | every corner | schematic |
| Tuning margin over 2.400 to 2.4835 GHz | at least 0 MHz | 15.9 MHz | ss_hot | schematic (row is on the extracted core) |
| Phase noise at 1 MHz, estimate | at most -106 dBc/Hz | -110.8 dBc/Hz | ff_hot | schematic (row is on the extracted core) |
| I leads Q, Q-leading start, VTUNE 0, 0.9, 1.8 V | 85 to 95 deg | 88.8 to 91.4 deg | ff_hot, ss_hot | schematic (row is on the extracted core) |
| I leads Q, 16 mismatch seeds, VTUNE 0 and 1.8 V | 85 to 95 deg | 88.1 to 90.8 deg | tt | schematic |
| Wake-up, EN to READY with frequency settled | at most 250 ns | 201.6 ns | ss_hot | schematic |
| Power-down VDDA current, IREF off | at most 1 uA | 0.30 uA | ff_hot | schematic |
| Active VDDA power | at most 22 mW | 13.97 mW | tt | schematic |
| Smallest swing at the mixer gates | at least 1.4 Vpp | 1.67 Vpp | ss_hot | schematic |
| Bias release to tail within 2% | at most 50 ns | 42.8 ns | ss_cold | schematic |
| Wake-up, stretch | 160 ns | 201.6 ns, missed | ss_hot | schematic |
| Phase noise, stretch | -112 dBc/Hz | -110.8 dBc/Hz, missed | ff_hot | schematic |

The model, the logic bench and the flow rows are not measured yet. signoff/pending lists them with every other open item, and CI prints it.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| VDDA, VSSA | supply | Analog supply, 1.71 to 1.89 V |
| VDDD | supply | Supply of the sequencer interface gates, 1.71 to 1.89 V |
| IREF | input | 20 uA reference current into the macro, off in power-down |
| REFCLK | input | 40 MHz reference clock |
| EN | input | Enable, asynchronous to REFCLK, low for power-down |
| READY | output | High while I/Q are valid, falls with EN through a gate |
| VTUNE | input | Varactor control, 0 to 1.8 V |
| BANK0 to BANK2 | input | Static capacitor bank code |
| LO_IP, LO_IN, LO_QP, LO_QN | output | Mixer gate drives, held low in power-down |

You select the bank code that covers the band at your corner. The benches find it the same way, from the frequency at three settings: code 7 and code 0 at VTUNE 0, and code 0 at 1.8 V. At the four corners the code with the widest margin was 2 (ss_cold, ss_hot), 3 (tt) and 5 (ff_hot).

## Using the project

The project needs these tools on the PATH: `signoff` (the project's sign-off command), xschem, ngspice 45 with its vlnggen script, Verilator, Magic, Netgen and KLayout, and Python 3 with its venv module. The PDK is sky130A under $PDK_ROOT. make builds a Python environment under build/venv from requirements.txt (numpy, pytest, from PyPI), and the tests, the posts and the command benches run in it.

Build everything and run the typical wake-up of the whole macro:

    make wake-tt

Run the tests:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/: ticquad.toml, the whole macro on transistors, and qvco_core.toml, the drawn QVCO core alone with its DRC, LVS, extraction and quadrature row. Only a run whose last line is SIGNOFF PASS is signed off. Until the open items are built, the runs end SIGNOFF OPEN. `.ci/run` installs what CI uses, builds everything, runs the tests and the sign-off and prints signoff/pending.

`make layout` draws the QVCO core with Magic from the kit's device generators (layout/qvco_core.tcl) into build/layout/qvco_core.gds, writes its LVS netlist and its extraction with wiring capacitance. `make layout-plot` renders doc/qvco_core_layout.png from the GDS with KLayout's Python module ($PYTHON_EXE).

Three records are made outside CI, each with the commit and date of its run:

- `make crossings` runs the block benches (bias, sleep, noiref, damped, clock_gate, det_offset) and the quadrature bench at the eight crossings of signoff/offline/crossings.toml, and the wake bench once at ss, -40 C, 1.71 V with low resistors and capacitors, into runs/crossings.txt.
- `make mismatch` runs quad over 64 seeds at tt and 16 at ss_cold and ff_hot, at VTUNE 0 and 1.8 V, and wake over 8 seeds at ss_hot (signoff/offline/mismatch.toml), into runs/mismatch.txt with every sample's figure.
- `make kick-scaling` reruns the wake bench at tt with the start-up kick scaled by 0.1 and 10 and records wake_ns in runs/kick_scaling.txt. The kick moves nothing, because the bias release starts the oscillation; the design notes say so under Benches, with the wake-up that a start from noise alone would give.

`CORES=N` limits the first two to N cores.

## Benches

| Bench | Form | Content | CPU a run | Runs in CI |
| --- | --- | --- | --- | --- |
| wake | deck with post | Bank search, then two wake-ups of the whole macro with the sequencer in d_cosim | 7.0 min | 4 |
| quad | deck with post | Bank search, then the macro started in the Q-leading mode, I lead and swing | 1.2 min | 48 |
| tune | command | Every bank code at VTUNE 0 and 1.8 V, in three runs | 2.5 min | 4 |
| pnoise | command | Bias point, densities from .noise, charge injection at ten sources | 8.2 min | 4 |
| sleep | deck | Power-down VDDA current and LO levels | 10 s | 4 |
| bias | deck | Bias release with fast charge, tail current settling | 15 s | 4 |
| noiref | deck | Wake-up with no IREF and a comparator offset of each sign | 15 s | 8 |
| seq | deck | Sequencer in d_cosim: normal, short EN low, REFCLK stopped | 1 s | 1 |

The CPU times are the wall times of single runs at ff_hot in that sign-off run, one thread each, with eight runs at once on the machine. The whole of `.ci/run`, with the planted fault, took 18.6 minutes on 8 cores and 137 CPU minutes.

## Layout of the tree

| Folder | Content |
| --- | --- |
| xschem/ | Leaf schematics: qvco_core, lo_buffer, bias_cell, amp_detector, strongarm, mixer_quad |
| spice/ | ticquad (the macro with its interface gates) and tank_inductor |
| rtl/ | wake_sequencer and its d_cosim wrapper |
| layout/ | Magic scripts: the drawn QVCO core and its extraction |
| benches/ | ngspice decks, the command benches and the records script |
| measure/ | Measurement code: quadrature, wake-up time, device voltages, phase noise estimate |
| signoff/ | Sign-off configurations, the locked limits, the open items, and in offline/ the configurations of the records |
| mk/ | Make rules of the d_cosim library and the layout |
| runs/ | Records made outside CI |
| doc/ | Design review table, design notes, layout plot and its generator |
| tests/ | Tests of the measurement code, planted faults |
