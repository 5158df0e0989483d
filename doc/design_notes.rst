Design notes
============

Each entry is a failure met while designing the pixel or its benches, with its cause
and the fix that was made.

Event counter read a comparison as a file name
----------------------------------------------

The first event counter wrote a file named ``0.9`` and counted nonsense. In an ngspice
``let``, the character ``>`` redirects the output, so ``let high = v(a) > 0.9`` never
compared anything. Every control block now uses ``gt``, ``lt``, ``and`` and ``or``.

Negative expectations merged in a vector
----------------------------------------

Marking a window as not judged with an expected count of -1 failed, because
``compose ... values 1 -1`` is read as the single value ``1-1``. The counter now takes a
separate ``judged`` vector of ones and zeros.

Idle OFF latch flipped by a long time step
------------------------------------------

At ff the latency bench reported an OFF request together with the ON request of a 1 nA
to 2 nA step, although the OFF comparator output never left 0 V. The transient ran with a
200 ns maximum step, and ngspice crossed the ON latch's transition in one 80 ns step that
also landed the idle OFF latch in its other stable state. With a 100 ns or smaller maximum
step the OFF request stays below 0.1 mV. Every system bench now steps at most 50 ns, and
the latency bench fails when both requests rise after one step.

Pixel fires once while it settles after power-up
------------------------------------------------

At 100 pA the photoreceptor is still settling when the readout logic first releases ack
(about 40 us after the supply ramp at tt), so the pixel reports one event and is armed for
good about 60 us later. The start-up bench of that time counted to the last release of
ack, so its figure included this event (103 us at tt against 200 us).

Differencer step driven around the follower
-------------------------------------------

The first differencer step bench drove vsf from a source through 1 Mohm in place of the
follower, which puts an ideal source where a block of the pixel belongs. The bench now
steps the gate of the real follower, which drives C1.

vx drifts more than its allowance at ff
---------------------------------------

The vx_leak block run holds the differencer out of reset at a steady input for 200 us.
vdiff moves 5.5 mV at tt, 3.7 mV at ss and 14.5 mV at ff, with gmin at 1e-15 S. The plan
allowed 5 mV at ff. The ripple rows include this drift and still hold (16% of the
threshold at ff), so the allowance is open, not a row. The drift at ss, where junction
leakage is negligible, points at the reset switch's subthreshold current and the
differencer's slow settling tail rather than the junction alone; the switch length is the
first thing to revisit.

That run started 5 us after the release, while the differencer still settled, so it
mixed the settling with the leak, and gmin at 1e-15 S was the whole of the ss figure. The
leak bench now takes the drift from 300 us to 600 us after the release with gmin at
1e-18 S. The ff drift was the n+ junction current on vx, cured as the notes below say.

vfe coupled to vdd through the load's drains
--------------------------------------------

With C_FE at 40 fF, vfe had 4.2% of its capacitance to vdd, mostly the drain junctions of
M3 in the n-well, M3's overlap to its regenerated gate and M4's overlap. M3 and M4 were
narrowed, pairs of M3 units share a drain, and C_FE went to 80 fF, which brings the share
to about 0.75%.

Follower moved with the supply
------------------------------

A follower with L of 1 um or 2 um moved vsf by about 0.3 mV for a 50 mV supply step.
M4 is now W 0.5 um, L 8 um, which moves 0.14 mV.

Feedback device DIBL does not fall with length
----------------------------------------------

Every nfet_01v8_lvt size tried for M1 (W 0.42 um to 4 um, L 2 um to 12 um) moved by
0.37 mV to 0.67 mV per 50 mV on its drain, against the plan's 0.2 mV, and longer than
4 um barely helps. M1 stays W 0.42 um, L 8 um; in the pixel the settled effect at vsf is
0.035 mV because the load bias moves the other way. A cascode on M1's drain would be the
fix if the ripple rows ever need it.

Shot-noise resistor went silent
-------------------------------

A resistor whose value used ``temper`` became a behavioural source in ngspice, which
makes no noise, so the photocurrent's shot noise vanished. The noise bench now reads the
simulated temperature after a first operating point and sets the resistance with
``alter``. Because the number of noise plots depends on the analyses run before, it
selects the plot with ``setplot previous`` instead of by name.

Differencer gain low with one unit as M6
----------------------------------------

With M6 a single W 1 um, L 1 um unit, DIBL gave a loop gain of about 92 and a closed-loop
gain of 16.3 instead of 20. M6 is now two units in series, which gives 18.2.

Comparator gates slowed the differencer
---------------------------------------

Meeting R_on = 13 and R_off = 23 with unit counts alone took four ON and eight OFF unit
gates on vdiff, and the closed-loop time constant grew to 9.6 us. The ON input was cut
to two units and the OFF stage runs at a higher current through a 1:2 mirror, so the
ratios are split between unit counts and currents.

Trapezoidal ringing on the latch outputs
----------------------------------------

At ss, trapezoidal integration rang from point to point on the latch outputs, and
req_off grew to 0.94 V, which looked like a false OFF event. The configuration sets gear
integration for every bench.

Runt pulse on the comparator outputs
------------------------------------

The latch resets the differencer as soon as ``on`` or ``off`` passes its gate threshold,
so those nodes only reach about 0.5 V. The first ripple bench judged its threshold search
on ``on`` and ``off`` and found no OFF event at 100 pA. Searches and delays are now
judged at the latched requests, and the ripple bench takes the trip level as vdiff's
extreme before the reset.

Search results lost between transients
--------------------------------------

ngspice keeps a vector made by ``let`` in the plot that is current, and every ``tran``
makes a new plot, so the first threshold and ripple decks lost their results and stopped
with an error. Every vector that must outlive a transient is now made before the first
analysis, in the constant plot; the latency deck passes its window length through a
string variable for the same reason.

ack low at the operating point
------------------------------

d_cosim outputs start at zero, so ack read 0 V at the operating point and rose 0.5 ns
later, leaving the latches undefined at the start. The wrapper sends ack inverted and the
instance's node list inverts it back, so ack is high from the operating point on.

Co-simulation start-up warning
------------------------------

With a 10 ps d_cosim delay, ngspice warned of an output scheduled with an impossible
delay at start-up. A 300 ps delay, about one flip-flop's clock-to-output time, removed it.

Unknown level between bridge thresholds
---------------------------------------

With different low and high thresholds on the input bridges, a slow clock edge passed
through an unknown level, and Verilog counts both 0 to X and X to 1 as rising edges. The
bridges use one threshold, half the supply.

Testbench reset without an edge
-------------------------------

A reset set high in its declaration gave Icarus no rising edge, so the asynchronous set
never fired and ack was unknown at 1 ns. The testbench raises reset after time zero.

Block runs under goals were never run
-------------------------------------

The vx leak run was first recorded as an unbounded goal. The sign-off run skipped it,
because it runs only benches that a row uses, and the goal failed for want of its
figure, because a goal can name only a row's figure. The vx leak and comparator trip runs
now stand under rows of their own (vx_drift and latch_sequence).

Follower loaded by a stand-in C1
--------------------------------

The noise and photoreceptor step benches load vsf with one 400 fF MIM capacitor to
ground in place of C1 into the differencer, whose far plate sits at the held vx. The
load is the same size, but these two figures do not yet come from the whole pixel.
Both benches now run on the whole pixel from the column fixture.

Leak pfet with its gate on vdd leaked more than it cancelled
------------------------------------------------------------

The leak at 85 C is the n+ junction current of the reset switch and dummy on vx, and the
plan cancels it with a pfet whose gate is on vdd and whose diffusions are on vx. With that
gate, a 0.42 um by 0.15 um pfet pushed 50 fA into vx at tt, against 1.3 fA of n+ current,
so vdiff ramped at 2.2 mV/ms and the pixel fired about 23 leak events a second at tt. The
current is gate-induced drain leakage across the 1.35 V from gate to diffusion; it stays
with no junction area at all. The pfet's gate now sits on vx with its source and drain,
which leaves only the p+ junction current. For the same minimum diffusions that current
is 0.86 times the n+ current at 27 C and 0.95 times at 85 C.

Longer output inverters widened the OFF threshold spread
--------------------------------------------------------

With every comparator inverter and latch device at a 0.5 um channel, the ff leakage fell
from 749 nW to 150 nW, but the OFF threshold sigma at tt grew from 1.2% to 2.7% over the
30 fixed-seed samples. With the first ON inverter (on_stage to on_mid) back at 0.15 um and
the rest at 0.5 um, the sigma is 1.5% at tt and the ff power 149 nW. The mechanism was not
isolated beyond that device, whose gate loads the slow on_stage node.

Threshold bench lost a late firing trial
----------------------------------------

The first latch-set check measured the lowest request level from 0.2 us after the
request's mid crossing to the end of the window. At ss one mismatch sample fired 0.01 us
before the window closed, so the measure's window lay outside the run and gave no value.
A trial that fires within the last 0.1 us is now judged on the request level at the
window's end.

Event counter saw a fraction of an event
----------------------------------------

At ff the typical function sequence reported 6.7e-16 errors, which the row reads as a
miss. The counter took each window's count as a mean times a length, and in floating
point that product came out just below a whole number. Each count is now rounded to the
nearest whole number, and the test case count_events_fine_steps (the known pulses at a
7 ns step, which gave 5.6e-16 before) keeps it so.

Idle latch flipped across the other latch's edge
------------------------------------------------

With the cells' estimated wire loads moved out for the drawn pixel, the latch nodes hold
a few fF. At ff the dim latency step then reported an OFF request together with the ON
request. In one 6 ns step ngspice took the whole ON transition and also landed the idle
OFF latch in its other state, although its set input stayed at 0 V. The charge on such a
node stays below ngspice's default charge tolerance of 10 fC, so the time step was never
cut across the edge. The configuration sets chgtol to 1e-16 C. That cured the dim step,
but the comparator trip run at ff still flipped the idle latch in one 19 ns step, so
trtol is also set to 1, which holds the steps to the error estimate. Both decks then keep
the idle request below 1 mV, as they do with a 10 ns maximum step.

Leak pfet over-cancelled on the extraction
------------------------------------------

The first drawn differencer took the least contacted lengths for both n+ strips on vx
(0.23 um2) and the generator's least pfet for the leak cancellation. With that cell
extracted in the otherwise schematic pixel, vdiff ramped at -4.7 mV/ms at ff (42 leak
events a second), and the drawn geometry in the schematic gave -3.7 mV/ms. The p+
current is nearly all sidewall, and the pfet's two 0.29 um strips carry more of it than
the n+ strips draw. Magic also gives a device whose two ends share a net the whole of
that net's diffusion on one end and a share on the other, so the extraction counts
about 1.5 times the n+ and the p+ on vx. The dummy's far strip was lengthened by 0.12 um,
which leaves 4.8 Hz at ff on the drawn geometry and 6.8 Hz on the extracted differencer.

Comparator stage wiring doubled the latency
-------------------------------------------

The first drawn pixel took 10.9 us to 12.1 us from a 1 nA to 2 nA step to the ON
request, against 5.4 us to 5.8 us on the schematic. on_stage carried 9.5 fF of wiring
(4.1 fF of it to the holds' vdd plates), because it ran from the matched row under the
array across the channel and up to the ON load under the top of its hold, about 37 um of
met2. The ON stage charges it from 1.69 nA, so the wiring alone cost 4.5 us. The loads
and their diodes now sit just above the channel, where the stage nodes cross it, and take
vdd from the hold plates. on_stage and off_stage carry 3 fF each, and the drawn latency
is 7.9 us to 8.9 us.

vdiff wiring
------------

vdiff carried 23.8 fF of wiring in the first drawn pixel, 5.9 fF of it to vsf under the
array and 2.1 fF to vdd. It now leaves C2 between the array's rows with the vsf sheet
opened above it, and runs along the channel under grounded met3 strips instead of under
the vdd plates. It carries 22.2 fF, 4.6 fF of it to vsf and 1.1 fF to vdd. About 10 fF is
the matched row's own gate wiring and another 3 fF is C2's bottom plate, so little more
can be taken out without moving the row.

Regenerated gates short of 180 times their other capacitance
------------------------------------------------------------

The plan holds each regenerated pfet gate with a MIM capacitor to vdd of at least 180
times the gate's capacitance to every other node. The extraction of the drawn pixel gives
the photoreceptor's load_gate about 2.4 fF of wiring to other nodes (1.35 fF to vss,
0.6 fF to vfe, 0.3 fF to pr_bias) against its 206 fF hold, about 85 times, and the ON and
OFF comparator gates about 150 and 115 times; the differencer's gate keeps about 190
times. Part of each is the hold's own top plate to the substrate (1 fF for a 10 um unit)
and the bias riser that must cross the gate strap. A larger hold has no room in the
pixel. The ripple rows, which this rule serves, hold on the extracted pixel with the
excursion at 14% of the threshold at ss against 50%, so the ratios are left as drawn.

Circuit fault out of reach of the drawn pixel
---------------------------------------------

Once the whole-pixel benches simulated the extraction, the planted OFF-path fault no
longer applied to the changed comparator netlist, and a patched schematic would not have
reached function_typical anyway, since the drawn pixel does not change with it. The fault
is now judged on latch_sequence, whose comparator trip run simulates the block
schematics. That run used to stop at the first search that fired the wrong request,
which voids the run rather than failing the row, so it now counts such a search, or one
that finds no trip, as an error and skips the timing runs that need both trips. With the
fault planted it reports 12 errors at tt.

Crossing runs stopped at a typical-only row
-------------------------------------------

The first ``make crossings`` stopped after the ff run at 1.62 V, because the sign-off
command judges every row at the corner it is given and exits non-zero on the typical
leak row, which does not apply there. The target now runs all three crossing runs, keeps
their logs in build/crossings, prints every row, and fails only when a run gives no value.

reset_b coupling to vx over its row
-----------------------------------

The first drawn differencer coupled 0.066 fF from reset_b to vx against the 0.05 fF row,
most of it between the reset dummy's gate and its two vx contacts. Raising the gate
contacts 0.44 um above the diffusion brought it to 0.055 fF, and moving the far vx contact
to the end of its strip to 0.053 fF; the latch's reset_b route adds 0.005 fF in the
pixel. The rest is the dummy's gate at the least spacing from vx, which is what cancels
the switch's charge, so the row stays open with its figure. The release step that this
coupling feeds is 3.9 mV at ff against 7.4 mV.

Reset noise counted the follower twice
--------------------------------------

The first reset_noise deck drove vsf through the follower and read 0.40 mV rms on vx in
reset at tt, where kT over the 430 fF of the reset node gives about 0.1 mV. Most of it
was the follower's own noise coupled through C1, which the noise bench's figure at vsf
already holds. The deck now holds vsf with an ideal source, so vx carries the
differencer's own noise alone and reads 0.16 mV at tt.

Readout logic bench too slow for CI
-----------------------------------

The first logic_bench ran 2,000 events in 2 minutes 16 seconds. Icarus on these machines
spends about a microsecond on each operation, and the bench ran its model, its checks, a
poll of ack and a random draw for event_ready on every cycle of each 600-cycle hold. The
pixel and consumer now wait on ack and on delays instead of polling, event_ready toggles
in random runs, and the run is 400 events with a 2-cycle timestamp tick, so that it still
crosses the wrap. It takes about 8 s.

Follower slope read from the wrong operating point
--------------------------------------------------

The model's first follower run read a slope factor of 0.25 and a load of 24 pF. Its first
operating point came from the deck's default vfe of 0.95 V and its second from the level at
1 nA, so the 20 mV step was 97 mV. With that slope the front end's noise passed to vsf
came out larger than the whole noise at vsf, and left a negative variance for the
follower's own noise. Both points now come from the photoreceptor run's vfe at 1 nA, the
slope factor reads 1.21 at tt, and the follower's own noise is 0.52 mV rms.

Comparator delays did not fit a pure exponential stage
------------------------------------------------------

The first comparator law charged the stage with the load current against the input's
exponential current alone, and could not fit the block run: 19.4 us at 3 mV beyond the ON
trip against 3.8 us at 60 mV at tt, where that law asks for a ratio above ten. The input
current also rises with its drain voltage as the stage climbs, so near the trip the stage
settles toward its switching level instead of crossing it. The law now carries that
drain factor, with the inputs' slope factor taken from M6, which is the same unit device.
It fits the four delays of each path within 1% at tt.

Readout logic's pin left beside a power strap
---------------------------------------------

The first run of the readout logic through the stock flow still had two met3 spacing
violations between the pin refractory_cycles[13] and VSS after 20 detailed-route
iterations, and it was stopped there. At 40% utilisation the core is about 68 um wide,
so the third met4 strap of the power grid fell on the core's right edge, and its via
stack sat beside a pin that the placer had put on the die's edge. flow/config.mk now
sets a core margin of 4 um, and the detailed route finishes with no violation.

Threshold window fixed in the deck
----------------------------------

The threshold deck declared t_judge but ran and judged every trial to a fixed 115 us, so
a sweep with a longer window changed nothing, and its search stopped at 64% contrast,
below both thresholds at 20 pA and ff (66% and 71%), where the kit photodiode's own
current sits on top of the light. The deck now reads its window and the top of its search
(contrast_top) from two source nodes after one operating point. At its defaults it gives
the same figures as before, 18.59% and 20.97% at tt on the extracted pixel.

Request at the end of the hold gave a second word
-------------------------------------------------

A request that rose on the last two edges of the hold was still in the synchroniser when
``ack`` fell. The pixel's latch kept it set, so the idle state took it as a new event, and
Icarus showed a second word (OFF, timestamp 25) after one ON event. The logic now serves a
request seen in the first three cycles after ``ack`` falls like one in the hold, with no
word. No real event reaches the pins that early, because the differencer must move about
90 mV and the latch delays alone are 0.13 us to 0.63 us. logic_bench now places requests on
the last three edges of the hold and just after ``ack`` falls, and its model judges them
from when the pixel raised them against ``ack``.

Model noise deck read its total from the wrong plot
---------------------------------------------------

The model's first noise run stopped with "onoise_total invalid". The deck stepped back to
the spectrum first and then named the integrated plot by number (noise2), which was not
the plot that held the total. After each noise analysis the deck now reads the total from
the current plot, which is the integrated one, and only then steps back to the spectrum.

Start-up bench called a pixel armed whose ON path could not fire
----------------------------------------------------------------

The first start-up bench took the last fall of ack as the armed time and read 108 / 145 /
86 us (tt / ss / ff) on the extracted pixel, but it never stepped the light, and at those
times the ON comparator's load had not come down far enough to trip. The bench now
finds the armed time by bisection of the step time: the time after which a +50% and a
-50% step both fire within 1.1 times the latency of a settled pixel, with no request
between the last fall of ack and the step. A second bench searches the first ON and OFF
thresholds after power-up. On the pixel of that time, with rst held 80 us after vdd
reached 1.62 V, the armed time read 225.5 us at tt and 167 us at ff, and no ON step up to
500 us was answered in time at ss. The first thresholds read 33.5 / 57.5 / 35.2% ON and
15.2 / 17.1 / 29.2% OFF, and with rst released 10 us after a 1 us ramp 19.3 / 44.7 /
61.8% ON and 24.5 / 24.1 / 11.9% OFF.

Icarus does not restart after an ngspice reset
----------------------------------------------

The new start-up benches first searched in one .control loop with ``alterparam`` and
``reset``, as the threshold bench does. After the first ``reset`` ngspice printed "This
VVP simulation has already run and can not be reused" and the logic dropped out of every
later trial. benches/startup.py now runs each trial as an ngspice run of its own. The
logic's clock runs inside Icarus, because the analog 5 MHz clock of the other benches put
its edges into every time step and took 80 s for 400 us against 12 s. ngspice can then
reject a step after Icarus has run on to its next edge, and prints a time reversal. The
script counts them and fails the run when the analog time falls more than one 50 ns step
behind, so the logic sees each input at most 50 ns late against its 200 ns clock period.

Regenerated gates came down from vdd at their sinks' currents
-------------------------------------------------------------

Each regenerated pfet gate is held to vdd by its hold, so at power-up it rises with the
supply and comes down only through its sink's set current. The ON load's 1.69 nA into
512 fF took 265 us to 362 us and the differencer's 5 nA about 100 us. Until then the ON
stage could not trip, and a differencer released while its load gate still moved kept a
level that M6's shift had moved by (C1 + C2) / C2, about 21 times. The comparators now
hold a start-up path. A copy of the ON diode works against two ON sink units in series,
and while it carries less than that half current an inverter raises start, which pulls
on_gate, off_gate and the differencer's load gate to vss through three small nfets. Each
gate then comes back from below through its own diode. On the schematic with a 1 us ramp
every pulled gate was within 4 mV of its level about 40 us after the ramp, at each corner
and at both supply crossings. The photoreceptor's gate is left to its 7.5 nA sink (about
35 us), because a gate pulled below its level drives pd above its operating point through
M1, from where only the photocurrent brings it down.

At 100 pA the photoreceptor then sets the reset hold. With a 1 us ramp on the extracted
pixel, a 40 us hold left the first thresholds at 55.7% ON and 0.5% OFF at tt, 60 us up to
7.4% away from those after a 150 us hold, and 80 us within 0.6% at every corner, so rst is
held 100 us after vdd reaches 1.62 V. With rst released 10 us after the ramp, the photoreceptor still
falls after the last release at ff and the first ON threshold reads 56%. The path adds
about 2.2 fF of wiring to on_gate's other nodes, 5.7 fF in all against its 512 fF hold,
and the ripple rows hold on the extracted pixel. As first drawn, the start_sense riser ran
0.37 um beside on_gate's for 9 um and added 1.06 fF to it; it now keeps about a micron
away, which leaves 0.74 fF.

Photoreceptor step taken while vfe still moved from the release
---------------------------------------------------------------

The photoreceptor step bench stepped the light 5 us after ack fell, while vfe still rose
from the release (36 uV between 10 us and 15 us after it at tt, against a 2.2 mV step), so
the level before the step read low and the overshoot about a third of its value (3.9%
against 11.5% at tt). The step now comes 25 us after the release, and the bench fails when vfe moves by
more than 2% of the step in the 5 us before it. With the step 15 us after the release vfe
still moved 49 uV at ff, 2.3% of the step.


Main job failed on a fresh clone
--------------------------------

``make step CORNER=tt IPH0=1n IPH1=2n`` in a fresh clone stopped with "there is no file
build/layout/pixel.gds", because the step simulates the drawn pixel's extraction and the
target built only the logic, while .ci/run built the layout before it. Every target that
simulates the whole pixel now builds the layout, and .ci/run runs the main job and the
tests first, with nothing built before them.
