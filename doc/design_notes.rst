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
good about 60 us later. The start-up row counts to the last release of ack, so the figure
includes this event (103 us at tt against 200 us).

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
