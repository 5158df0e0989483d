# nikta

nikta is a temporal-contrast (event-vision) pixel for SKY130, delivered as hard IP for an
automotive and industrial event camera. The photodiode current is converted to a
logarithmic voltage, buffered, differenced against the level stored at the last reset and
compared with an ON and an OFF threshold of 20% contrast. A crossing sets the event latch,
which raises a request and holds the differencer in reset until the readout logic
acknowledges. The pixel runs from one 1.8 V supply (1.62 V to 1.98 V) that it shares with
the arbiter and readout logic, from -40 C to 85 C, and gives no false event while 50 mV of
digital ripple sits on that supply. Every pfet current source is regenerated inside the
pixel from an nfet bias referred to the quiet ground, with its gate held to vdd by a MIM
capacitor, so the currents follow the supply's edges.

```
        vdd (shared with logic, 50 mV ripple)
 pd ──┬── photoreceptor ──vfe── follower ──vsf──┤C1├──vx──┬── M6, M7 ──vdiff──┬── ON comparator ──on──┐
      │   M1 lvt feedback,                                ├──┤C2├────────────┤                       ├── latch ── req_on
 photodiode  M2 amplifier, Ib                              └── reset switch ──┘── OFF comparator ─off─┘            req_off
 (bench)                                                         ▲                                        ack ──┘
                                                                 └────────── reset (held until ack) ────────┘
 bias pins pr_bias, sf_bias, diff_bias, on_bias, off_bias: nfet gate voltages referred to vss
```

## Results

Two runs made the figures of the pixel below. The extracted figures come from
`signoff run signoff/pixel.toml` of 2026-12-21 (SIGNOFF PASS, 38 of 38 rows, the three
planted faults caught), in which every bench of the whole pixel simulates the drawn pixel's
extraction (Magic, capacitance only) and the block benches simulate the block schematics
with the wire loads of benches/loads.sp; the mismatch rows take 30 fixed-seed samples a
corner. The schematic figures come from
`signoff sim signoff/pixel.toml BENCH --corner tt,ss,ff --schematic` of 2026-12-21
(30 samples a corner for the threshold search), where the whole pixel is the block schematics, which carry no wire
loads since the layout brings its own. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff
(1.98 V, 85 C). Each cell gives tt / ss / ff.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| ON threshold, noise-free | 15% to 25% at tt, 10% to 35% | 19.4 / 18.7 / 21.2% | 18.7 / 17.8 / 20.4% |
| OFF threshold, noise-free | 15% to 25% at tt, 10% to 35% | 19.9 / 20.3 / 20.6% | 21.0 / 21.3 / 21.8% |
| ON threshold mismatch sigma | 5% or less (stretch 3%) | 1.82 / 2.05 / 1.80% | 1.53 / 1.72 / 1.51% |
| OFF threshold mismatch sigma | 5% or less (stretch 3%) | 1.18 / 1.42 / 1.11% | 1.17 / 1.43 / 1.10% |
| Latency, 1 nA to 2 nA | 20 us or less | 5.59 / 5.44 / 5.81 us | 8.34 / 7.93 / 8.89 us |
| Latency, 20 pA to 40 pA (stretch) | 500 us or less | 20.9 / 20.5 / 31.4 us | 26.1 / 25.1 / 39.7 us |
| Ripple, events in 200 us at 100 pA | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Ripple, differencer excursion / threshold | 50% or less | 6.4 / 6.4 / 6.6% | 12.6 / 13.8 / 10.8% |
| Noise at vsf, 10 Hz to 1 MHz, 100 pA (.noise estimate) | 2 mV rms or less | 0.74 / 0.60 / 0.85 mV | 0.69 / 0.57 / 0.78 mV |
| Static power at 100 pA | 250 nW or less at tt | 134.7 nW at tt | 134.5 nW at tt |
| Static power at 100 pA, every corner (project row) | 250 nW or less | 134.7 / 117.5 / 151.4 nW | 134.5 / 117.3 / 151.2 nW |
| Function, typical steps (errors) | 0 | 0 at tt | 0 at tt |
| Function, corner steps (errors) | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Photoreceptor overshoot, 10 nA to 10.5 nA | 20% or less | 11.9 / 10.3 / 13.5% | 11.5 / 10.0 / 12.9% |
| Differencer overshoot, small step (block run) | 20% or less | 0.004 / 0.004 / 0.014% | the same block run |
| Start-up to an armed pixel at 100 pA, rst held 100 us after vdd reaches 1.62 V | 200 us or less | 121.5 / 122.5 / 120.7 us | 121.5 / 122.5 / 120.7 us |
| First ON threshold after power-up, 100 pA, the same hold (project rows) | 15% to 25% at tt, 10% to 35% | 21.9 / 22.4 / 31.6% | 21.1 / 21.4 / 30.6% |
| First OFF threshold after power-up, 100 pA, the same hold (project rows) | 15% to 25% at tt, 10% to 35% | 21.9 / 23.4 / 30.4% | 23.1 / 24.6 / 32.1% |
| First ON / OFF threshold, rst released 10 us after a 1 us ramp (stretch) | 10% to 35% | 21.1 / 22.9 / 64% (no trial fired up to the top), 22.4 / 23.1 / 8.4% | 18.4 / 19.9 / 56.4%, 24.9 / 25.6 / 15.4% |
| Requests between the last release and the step, those searches (project row) | 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Leak events at 100 pA (project rows) | 1 Hz at tt, 50 Hz (stretch 10 Hz) | 0.05 / 0.00 / 4.8 Hz | 0.05 / 0.00 / 6.4 Hz |
| Step left at vdiff by the release (project row) | 7.4 mV or less | 3.4 / 1.6 / 4.8 mV | 2.6 / 1.3 / 3.8 mV |
| Latch set in every firing trial, 90 samples (project row) | 0 misses | 0 | 0 |
| Back-end block run errors (project row) | 0 | 0 / 0 / 0 | the same block run |

The model, the readout logic and its flow are judged in the same sign-off run. The model's
figures compare the model, with its parameters from block runs of the schematics at the
corner, against the drawn pixel's extraction for the same step.

| Row | Limit | Source | Figure |
|---|---|---|---|
| Model latency against the transistors, 100 pA to 200 pA | 20% or less | model against extracted | 4.0 / 5.3 / 3.3% |
| Model latency against the transistors, 1 nA to 2 nA | 20% or less | model against extracted | 0.28 / 0.94 / 0.66% |
| Readout logic bench failures (400 random events) | 0 | logic, Icarus | 0 |
| Readout logic outputs unknown after reset | 0 | logic, Icarus | 0 |
| Worst setup slack, slow / fast corner, 5% derate | 0 ns or more | routed logic, OpenROAD | 7.68 / 9.23 ns |
| Worst hold slack, slow / fast corner, 5% derate | 0 ns or more | routed logic, OpenROAD | 0.35 / 0.17 ns |
| Routing and antenna violations | 0 | routed logic, OpenROAD | 0 |

The ripple bench divides by the threshold at vdiff that its own search finds at that
corner (102 mV at tt on the schematic). The leak rate is that threshold over the drift of
vdiff from 300 us to 600 us after a release at steady light, taken with gmin at 1e-18 S.
The extraction counts the diffusion on vx about 1.5 times, because Magic gives a device
whose two ends share a net the whole of that net's diffusion on one end, so the
extracted leak figure overstates the drawn junctions' current. The threshold rows are
defined at 1 nA. At 10 nA the ON threshold reads 15.0% at tt and 13.8% at ss, and at 100 pA
and ff 30.7%, where the kit photodiode's own current sits on top of the light (the
threshold sweep on the extracted pixel, `make datasheet-sweeps` of 2026-12-21). The datasheet (doc/datasheet.rst) holds the
sweeps against photocurrent, the model's parameters and the error budget.

## Power-up

Every regenerated pfet gate is held to vdd by its MIM capacitor, so at power-up it rises
with the supply, and its sink alone would bring it down in up to some hundreds of
microseconds (1.69 nA into 512 fF for the ON load). A start-up path in the comparators
compares a copy of the ON load's diode with half the ON sink current. While the copy
carries less, it pulls the ON and OFF load gates and the differencer's load gate to vss,
and each gate then returns to its level through its own diode. The photoreceptor's gate is
left to its sink, because a gate pulled below its level would lift pd through M1, from
where only the photocurrent brings it down. At 100 pA the photoreceptor then settles for
tens of microseconds more, so rst must be held at least 100 us after vdd reaches 1.62 V
before the readout logic's own 12 us hold releases the pixels.

The start-up benches run the extracted pixel with the readout logic in the loop (its clock
inside Icarus) and 100 pA of light. `startup` ramps vdd in 10 us and finds the armed time
by bisection of the step time: the time after which a +50% and a -50% step both fire
within 1.1 times the latency of a settled pixel, with no request between the last release
of ack and the step. `startup_threshold` ramps vdd in 1 us and searches the first ON and
OFF thresholds with a step 150 us after the ramp, once with the 100 us hold and once with
rst released 10 us after the ramp. The table above gives their figures. With the hold,
the first thresholds agree with those of a settled pixel at 100 pA in the threshold sweep
(21.1 / 21.3 / 30.7% ON and 23.1 / 24.6 / 32.1% OFF) within the searches' 0.25%
resolution. With the early release the photoreceptor still falls after the pixel's last
event at ff, so the stored level sits near the OFF trip. Holds of 40, 60, 80 and 150 us
were run by hand on the extracted pixel with the same searches (10 trials, step at 200 us,
2026-12-21): 80 us came within 0.6% of 150 us at every corner, 60 us was up to 7.4% away at
ss, and 40 us left OFF at 0.5% at tt. At lower light the photoreceptor settles more slowly.
At 20 pA a 100 us hold fails: the first OFF threshold after power-up is far below that of
a settled pixel until the pixel's first event. No hold is given for light below 100 pA.

## Layout

![The drawn pixel, 45 um by 45 um, capacitors on top (generated by layout/picture.py)](doc/pixel_layout.png)

`make layout` draws the pixel with Magic from the kit's device generators (layout/pixel.tcl
and one script a block) into build/layout/pixel.gds. The pixel is 45 um by 45 um
(2,025 um2), one rectangle that tiles in a column with its neighbours mirrored. The
capacitors fill met3 and met4 over the transistors: C1 and C2 as a 5 by 5 array of 3 um
units at the bottom right with C2 at the centre and four dummies at the corners, the
photoreceptor's capacitors at the bottom left, and the three 256 um2 holds of the
differencer and comparators across the top. M6 and the ten comparator input units stand in
one row, in one orientation, under the top of the array. vdd and vss run on met1 at the
top and bottom edges, and the five bias lines, ack, req_on and req_off run as met2 column
lines at the right edge, under the differencer's hold, whose bottom plate is vdd. No
digital or column line runs under C1, C2 or C_C. The start-up path's copy, sinks and
inverter stand under the ON hold, and the pull-downs of off_gate and of the differencer's
load gate in the channel below the bias lines, joined by the start line on met1.

`signoff run signoff/pixel_layout.toml` (the same day) passes DRC (KLayout's deck and
Magic's full rules), LVS (Magic and netgen) and extraction, gives pixel.area_um2 = 2025,
and holds the drawn pixel's latency to 8.34 / 7.93 / 8.89 us (tt / ss / ff) against 20 us.
The planted layout fault, a strap that misses two C1 units, is caught by LVS. The largest
extracted coupling from one digital net (req_on, req_off, ack, ack_b, reset, reset_b) is
0 fF to pd, 0.014 fF to vsf, 0.037 fF to vdiff and 0.057 fF to vx, against 0.03 fF to pd
and 0.05 fF to the others. The vx figure misses: it is reset_b through the reset dummy's
own gate, which stands between its two vx contacts at the least spacing, and it stays in
`signoff/pending` with its three attempts.

## Crossings

`make crossings` (run on 2026-12-21, outside CI) runs each block's shortest benches once at
the crossings of the corners, with the same 50 ns maximum step and options as CI: ff
devices at 85 C on 1.62 V, ss devices at -40 C on 1.98 V, and ss and ff devices at their
own supply and temperature with the opposite resistor and MIM corner
(signoff/crossings/pixel_passives.toml). Whole-pixel benches simulate the extraction, and
comparator_trip and differencer_step the block schematics. Every row that holds at every
corner held at each crossing. The rows bound to tt alone (the typical thresholds, the
typical power and leak rows) do not apply there, although the run prints them.

| Figure | ff, 1.62 V | ss, 1.98 V | ss, low R and C | ff, high R and C |
|---|---|---|---|---|
| ON / OFF threshold | 20.5 / 21.7% | 17.8 / 21.6% | 17.5 / 21.7% | 20.6 / 21.5% |
| Latency, 1 nA to 2 nA | 8.74 us | 8.11 us | 7.30 us | 9.72 us |
| Ripple events, excursion | 0, 10.5% | 0, 14.3% | 0, 15.5% | 0, 9.3% |
| Noise at vsf | 0.78 mV | 0.57 mV | 0.67 mV | 0.67 mV |
| Static power | 121 nW | 148 nW | 117 nW | 151 nW |
| Function errors | 0 | 0 | 0 | 0 |
| Photoreceptor / differencer overshoot | 12.7 / 0.02% | 10.3 / 0.002% | 13.9 / 0.001% | 9.2 / 0.02% |
| Start-up, rst held 100 us after vdd reaches 1.62 V | 122.5 us | 120.7 us | 122.5 us | 120.7 us |
| First ON / OFF threshold after power-up, the same hold | 30.9 / 31.9% | 21.4 / 24.9% | 21.1 / 24.9% | 31.1 / 31.6% |
| The same, rst released 10 us after the ramp (stretch) | 54.9 / 16.1% | 19.9 / 25.6% | 18.9 / 26.4% | 57.6 / 14.4% |
| Back-end block run errors | 0 | 0 | 0 | 0 |
| Leak events at 100 pA | 6.5 Hz | 0 Hz | 0.003 Hz | 4.7 Hz |
| Release step at vdiff | 2.7 mV | 2.4 mV | 2.0 mV | 3.0 mV |

## Threshold error budget

`make budget` splits the untrimmed threshold mismatch into four terms at each corner and
sets their root sum square beside the threshold sigma of the last whole sign-off. The
comparator offset, the reset charge injection and the capacitor ratio are spreads over 30
fixed-seed mismatch samples of the comparator_trip block run (block schematics with the
wire loads of benches/loads.sp). The offset is the spread of each trip level at vdiff from
the reset level that M6 sets, the injection that of the step the release leaves on vdiff,
and the capacitor ratio that of the closed-loop gain times the trip swing (the kit's
cap_mim_m3_1 carries a mismatch term, and M6's finite gain adds to it). Noise is a .noise
estimate: the noise bench's figure at vsf (extracted pixel, 100 pA, 10 Hz to 1 MHz) and the
noise on vx with the differencer held in reset (benches/reset_noise.sp), each times the
closed-loop gain. Its band runs far past the differencer's closed-loop band of about
14 kHz, so the noise term reads high. Each term in mV at vdiff is converted to contrast
with the corner's nominal threshold C and the swing V from the armed level to the trip,
as dC = |(1 + C) ln(1 + C)| dV / V.

The commands of `make budget`, run on 2026-12-21 with three cores for the mismatch run
(64 minutes, beside other runs), made the table, set beside the whole sign-off of the same
day. Each cell gives tt / ss / ff, one sigma in contrast.

| Term | ON | OFF |
|---|---|---|
| Comparator offset (schematic block run) | 1.86 / 2.13 / 1.78% | 1.14 / 1.38 / 1.08% |
| Reset charge injection (schematic block run) | 0.17 / 0.18 / 0.16% | 0.13 / 0.14 / 0.11% |
| Capacitor ratio (schematic block run) | 0.21 / 0.22 / 0.25% | 0.20 / 0.21 / 0.21% |
| Noise (.noise estimate, extracted vsf and schematic vx) | 2.65 / 2.48 / 2.84% | 1.97 / 1.89 / 2.04% |
| Mismatch terms, root sum square | 1.88 / 2.14 / 1.81% | 1.17 / 1.40 / 1.10% |
| All four terms, root sum square | 3.25 / 3.28 / 3.37% | 2.29 / 2.36 / 2.32% |
| Measured sigma (extracted, whole sign-off) | 1.53 / 1.72 / 1.51% | 1.17 / 1.43 / 1.10% |

The measured sigma comes from transients, in which the devices make no noise, so it
compares with the mismatch terms alone. For OFF the two agree within 0.03%. The block run's
ON offset reads 1.2 times the whole pixel's, 8.7 mV against 7.1 mV at vdiff at tt. All
three corners draw the same seeds, so they are one draw. The comparator offset is the
largest mismatch term at every corner. The terms leave out the photoreceptor's and
follower's gain spread, which the measured sigma holds.

## Readout logic

logic/event_readout.sv answers the pixel's requests with ack, holds the differencer in
reset for the refractory period (never less than 12 us), and offers each event's polarity
and a 16-bit timestamp (1 us ticks) on a valid-ready output; doc/readout_logic.rst is its
reference page. logic_bench drives it with 400 seeded random events against a reference
model, with back-pressure on event_ready and the timestamp's wrap, and logic_reset counts
outputs left unknown after reset in Icarus. At power-up rst must stay high for at least
100 us after vdd reaches 1.62 V, as the section on power-up explains.

The logic goes through the stock OpenROAD flow for sky130hd (`make flow`, or the bench
flow) at 50 MHz with a 5% timing derate, early and late. The flow repairs timing with the
slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty loaded together, and after
routing each corner is timed alone on the final design's extraction. The event word and
event_ready are budgeted at 30% of the period outside the block. rst, req_on and req_off
enter two-flop synchronisers and are bounded to half a period with no hold check,
refractory_cycles is given two periods, and ack is bounded to half a period from the clock
pin. A run takes about 3 minutes on 2 cores and ends with no routing or antenna violation.

## Getting started

The main job, a contrast step on the transistors at the typical corner, which prints the
event time:

    make step CORNER=tt IPH0=1n IPH1=2n

The tests (the event counter's measurement, the coupling measurement of the extraction,
the model's equations and parameter file, the readout logic in Icarus and Yosys, the flow's
report parsing, the budget and datasheet readers, and the Makefile's refusals):

    make test

The behavioural model at one corner, with its agreement against the drawn pixel, then its
S-curve at 100 pA:

    make model CORNER=tt
    make scurve CORNER=tt IPH=100p

The layout, its extraction and its picture:

    make layout extract picture

The project needs these tools on the path: `signoff`, the project's sign-off command, which
builds nothing and judges every row (only its last line `SIGNOFF PASS` is a sign-off;
`SIGNOFF OPEN` means that all that failed is in `signoff/pending`); ngspice 45 with XSPICE
and its Icarus co-simulation (`ivlng`); Icarus Verilog; Yosys with `read_slang`; OpenROAD
and OpenROAD-flow-scripts, found through `FLOW_HOME`; Magic and Netgen; KLayout (for the
sign-off's DRC, and its Python module for `make picture`); GNU make and GNU time (the flow
runs each step under it); Python 3. `make venv` puts pytest, NumPy, SciPy and Matplotlib in
build/venv, and the Makefile puts that environment first on the path, so the sign-off's
command benches use it too. The SKY130 kit is found through `PDK_ROOT`. `.ci/run` installs
the packages it uses, builds the logic and the layout and runs the whole check.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply shared with logic, quiet ground |
| pd | analog | photodiode cathode (anode at vss), on met1 at the cell's left edge |
| pr_bias | bias | nfet gate voltage for the photoreceptor reference (7.5 nA, mirrored 1:4 to Ib) |
| sf_bias | bias | nfet gate voltage for the follower current (10 nA) |
| diff_bias | bias | nfet gate voltage for the differencer current (5 nA) |
| on_bias, off_bias | bias | nfet gate voltages for the comparator currents (1.69 nA and 9.5 nA), which set the thresholds |
| req_on, req_off | output | event requests, active high, latched |
| ack | input | acknowledge, active high; clears a request once its comparator is idle, and holds the differencer in reset while high |

Each bias is made in the benches by a diode-connected nfet_01v8 of the pixel's sink size
carrying the set current, with 5 fF of column wire. req and ack see 50 fF of column wire,
and ack is driven through 1 kohm with 200 ps edges. The photodiode on pd is the benches' kit
junction, sky130_fd_pr__photodiode of 10 um by 10 um, with the photocurrent and dark current
as sources, and every figure holds for it. A larger photodiode adds capacitance inside the
photoreceptor's loop and lowers its phase margin at high light, and no larger photodiode
has been run.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: photoreceptor, follower, differencer, comparators, latch, and the pixel that wires them |
| layout/ | the Magic scripts: one a block, the pixel's own, their shared procedures, and the picture's generator |
| logic/ | the readout logic (event_readout.sv: the handshake, the timestamp and the valid-ready event word) and its d_cosim wrappers, one clocked from the deck and one with its clock inside Icarus |
| benches/ | the ngspice decks of every row, the column fixture, the blocks' wire loads, the logic in the loop, the event counter, the coupling measurement, the start-up benches' trial runner (startup.py), the readout logic's testbench and reset test with their Icarus runner, and the model's block decks (benches/model) |
| model/ | the behavioural model: its equations, parameter file, block-run extraction, agreement bench and S-curve |
| flow/ | the readout logic's OpenROAD flow: its configuration, constraints, run script and final timing script |
| budget/ | the threshold error budget's script and its configuration, which adds the reset-noise deck to the pixel's |
| datasheet/ | the datasheet's generator (datasheet.py), its sweeps (sweeps.py) and their readers (runs.py) |
| signoff/ | the configurations of the pixel (kind models) and of the drawn pixel (kind analog), their locked limits, the pending list, and the configuration of the passive-corner crossings |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its plots (generated by `make datasheet`), the model's and the readout logic's reference pages, the design review table, the design notes and the layout picture (generated by `make picture`) |

## Make targets

| Target | What it runs |
|---|---|
| `make step CORNER=ss IPH0=1n IPH1=2n` | one light step on the transistors; prints the event time |
| `make corners` | every transistor bench at tt, ss and ff |
| `make mismatch SEED=7` | the threshold search over 30 mismatch samples at each corner |
| `make ripple CORNER=ff` | 200 us of 50 mV, 1 MHz square ripple with 1 ns edges on vdd |
| `make noise` | .noise at the follower output at each corner |
| `make crossings` | each block's shortest benches at the four crossings of the corners; logs in build/crossings |
| `make layout`, `make extract`, `make picture` | the drawn pixel's GDS, its extracted netlist, and doc/pixel_layout.png |
| `make logic`, `make test`, `make signoff` | the co-simulated logic, the tests, the whole sign-off of both configurations |
| `make venv` | the Python environment of the model, tests and datasheet in build/venv |
| `make model CORNER=tt` | the model bench at one corner: block runs, parameters and agreement |
| `make scurve CORNER=tt IPH=100p` | the model's fire probability against contrast at that light, printed and plotted in build/model |
| `make flow` | the readout logic through the stock OpenROAD flow in build/flow; prints the slack at both corners and the violations |
| `make budget` | the untrimmed threshold error budget at every corner: comparator_trip with 30 mismatch samples and the .noise runs (about 65 minutes on two cores, runs in build/budget), against the threshold sigma of the last whole sign-off; prints its table and writes build/budget/budget.csv |
| `make datasheet-sweeps`, `make datasheet` | the datasheet's sweeps of the extracted pixel and the model (about 20 minutes on two cores, results and run times in build/datasheet), then doc/datasheet.rst and its plots from the last whole sign-off, `make budget` and the model's parameters |

The benches lower ngspice's gmin to 1e-15 S, so that the floating node vx leaks only
through the kit's own junction current, and the leak bench lowers it to 1e-18 S for its
own run. They integrate with gear, because the trapezoidal rule rings on the latch outputs
at ss, and set chgtol to 1e-16 C and trtol to 1, because with the defaults one time step
could carry one latch's edge and flip the idle latch beside it.
