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

Every figure below is from the transistor schematic with estimated wire loads; there is no
layout yet, so nothing is extracted, and the behavioural model is not built yet. The
figures come from `signoff run signoff/pixel.toml` (mismatch rows: 30 fixed-seed samples a
corner) and agree with `signoff sim signoff/pixel.toml BENCH --corner C --samples 0`, both
run on 2026-12-20. Corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C), ff (1.98 V, 85 C).

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ON threshold, noise-free | 15% to 25% at tt, 10% to 35% | 20.7% | 19.7% | 23.3% |
| OFF threshold, noise-free | 15% to 25% at tt, 10% to 35% | 19.0% | 19.6% | 19.0% |
| ON threshold mismatch sigma | 5% or less (stretch 3%) | 1.91% | 2.11% | 1.87% |
| OFF threshold mismatch sigma | 5% or less (stretch 3%) | 1.15% | 2.78% | 1.12% |
| Latency, 1 nA to 2 nA | 20 us or less | 6.09 us | 5.84 us | 6.44 us |
| Latency, 20 pA to 40 pA (stretch) | 500 us or less | 22.3 us | 21.6 us | 36.4 us |
| Ripple, events in 200 us at 100 pA | 0 | 0 | 0 | 0 |
| Ripple, differencer excursion / threshold | 50% or less | 9.5% | 9.2% | 16.1% |
| Noise at vsf, 10 Hz to 1 MHz, 100 pA (.noise estimate) | 2 mV rms or less | 0.68 mV | 0.55 mV | 0.77 mV |
| Static power at 100 pA | 250 nW or less at tt | 136 nW | | |
| Function, typical steps (errors) | 0 | 0 | | |
| Function, corner steps (errors) | 0 | 0 | 0 | 0 |
| Photoreceptor overshoot, 10 nA to 10.5 nA | 20% or less | 11.8% | 10.3% | 13.3% |
| Differencer overshoot, small step | 20% or less | 0.003% | 0.002% | 0.53% |
| Start-up to an armed pixel at 100 pA | 200 us or less | 103 us | 137 us | 82 us |
| vdiff drift out of reset in 200 us (project row, plan's allowance) | 5 mV or less | 5.5 mV | 3.7 mV | 14.5 mV |

The ripple bench divides by the threshold at vdiff that its own search finds at that corner
(95 mV at tt). The rows of the model agreement, the readout logic's own bench and reset
test, and its OpenROAD flow have no bench yet and stand in `signoff/pending`, with the
layout and the other parts still to come.

Each block's shortest benches were also run once at the crossings of the corners, with
`signoff sim` outside CI and the 200 ns maximum step that the benches used before: ff
devices at 85 C on 1.62 V, ss devices at -40 C on 1.98 V, and ss and ff devices with the
opposite MIM corner. Every row held there. The worst figures were an ON threshold of 24.0%
(ss devices, low capacitance), a latency of 7.2 us (ff devices, high capacitance) and a
ripple excursion of 15.1% (ff devices, 1.62 V).

The block run `vx_leak` holds the differencer out of reset for 200 us at a steady input.
vdiff drifts 5.5 mV at tt, 3.7 mV at ss and 14.5 mV at ff (schematic, the same runs).
The ripple rows include this drift.

## Getting started

The main job, a contrast step on the transistors at the typical corner, which prints the
event time:

    make step CORNER=tt IPH0=1n IPH1=2n

The tests (the event counter's measurement, the readout logic in Icarus and Yosys):

    make test

The project needs these tools on the path: `signoff`, the project's sign-off command, which
builds nothing and judges every row (only its last line `SIGNOFF PASS` is a sign-off;
`SIGNOFF OPEN` means that all that failed is in `signoff/pending`); ngspice 45 with XSPICE
and its Icarus co-simulation (`ivlng`); Icarus Verilog; Yosys with `read_slang`; GNU make;
Python 3 with pytest. The SKY130 kit is found through `PDK_ROOT`. `.ci/run` installs the
packages it uses and runs the whole check.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply shared with logic, quiet ground |
| pd | analog | photodiode cathode (anode at vss) |
| pr_bias | bias | nfet gate voltage for the photoreceptor reference (7.5 nA, mirrored 1:4 to Ib) |
| sf_bias | bias | nfet gate voltage for the follower current (10 nA) |
| diff_bias | bias | nfet gate voltage for the differencer current (5 nA) |
| on_bias, off_bias | bias | nfet gate voltages for the comparator currents (1.69 nA and 9.5 nA), which set the thresholds |
| req_on, req_off | output | event requests, active high, latched |
| ack | input | acknowledge, active high; clears a request once its comparator is idle, and holds the differencer in reset while high |

Each bias is made in the benches by a diode-connected nfet_01v8 of the pixel's sink size
carrying the set current, with 5 fF of column wire. req and ack see 50 fF of column wire,
and ack is driven through 1 kohm with 200 ps edges.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: photoreceptor, follower, differencer, comparators, latch, and the pixel that wires them |
| logic/ | the readout handshake (event_readout.sv) and its d_cosim wrapper |
| benches/ | the ngspice decks of every row, the column fixture, the logic in the loop and the event counter |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review table and the design notes |

## Make targets

| Target | What it runs |
|---|---|
| `make step CORNER=ss IPH0=1n IPH1=2n` | one light step on the transistors; prints the event time |
| `make corners` | every transistor bench at tt, ss and ff |
| `make mismatch SEED=7` | the threshold search over 30 mismatch samples at each corner |
| `make ripple CORNER=ff` | 200 us of 50 mV, 1 MHz square ripple with 1 ns edges on vdd |
| `make noise` | .noise at the follower output at each corner |
| `make logic`, `make test`, `make signoff` | the co-simulated logic, the tests, the whole sign-off |
| `make layout`, `extract`, `model`, `scurve`, `budget`, `datasheet` | not built yet; each stops with a message |

The benches lower ngspice's gmin to 1e-15 S, so that the floating node vx leaks only
through the kit's own junction current, and integrate with gear, because the trapezoidal
rule rings on the latch outputs at ss.
