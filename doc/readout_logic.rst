Readout logic
=============

``event_readout`` (logic/event_readout.sv) answers the pixel's event latch and turns each
event into a word for the column readout. It synchronises ``req_on`` and ``req_off`` with
two flip-flops each, raises ``ack`` to clear the latch and hold the differencer in reset,
keeps ``ack`` high for the refractory period after the request falls, and offers the
event's polarity and a 16-bit timestamp on a valid-ready output. The logic runs from one
50 MHz clock. Every flip-flop has an asynchronous reset, taken from ``rst`` through a
two-flop reset synchroniser, and the block contains no latches.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - 50 MHz clock
   * - ``rst``
     - input
     - reset, active high, asynchronous assertion, released on the second clock edge
       after it falls
   * - ``req_on``, ``req_off``
     - input
     - the pixel's event requests, active high, asynchronous to ``clk``
   * - ``refractory_cycles[15:0]``
     - input
     - refractory period in clock cycles, a setting from the ``clk`` domain
   * - ``ack``
     - output
     - acknowledge to the pixel, active high, straight from a flip-flop
   * - ``event_valid``
     - output
     - an event word is offered
   * - ``event_ready``
     - input
     - the consumer takes the word on a clock edge where both are high
   * - ``event_polarity``
     - output
     - 1 for an ON event, 0 for OFF
   * - ``event_timestamp[15:0]``
     - output
     - the event's time in ticks, modulo 2\ :sup:`16`

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Parameter
     - Default
     - Meaning
   * - ``MIN_HOLD_CYCLES``
     - 600
     - least refractory period in clock cycles (12 us at 50 MHz)
   * - ``TICK_CYCLES``
     - 50
     - clock cycles in one timestamp tick (1 us at 50 MHz)

Event word
----------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Field
     - Bits
     - Contents
   * - ``event_polarity``
     - 1
     - 1 when ``req_on`` was seen first or together with ``req_off``, 0 when ``req_off``
       was seen first
   * - ``event_timestamp``
     - 16
     - value of the timestamp counter on the clock edge at which the logic took the
       request

The word is offered with ``event_valid`` and taken on the first clock edge at which
``event_valid`` and ``event_ready`` are both high. Until then the word and
``event_valid`` stay unchanged. ``event_valid`` does not depend on ``event_ready``
within a cycle, and ``event_ready`` may be held high before a word is offered. The output
holds one word.

Handshake
---------

A request is taken on the third clock edge after the pin rises (two edges through the
synchroniser and one in the state machine, 40 ns to 60 ns at 50 MHz). On that edge ``ack``
rises and, when the output is empty or its word is being taken on the same edge, the new
word is loaded and ``event_valid`` rises with ``ack``.

``ack`` then stays high while either request is high. Once both requests are seen low,
``ack`` is held for H = max(``refractory_cycles``, ``MIN_HOLD_CYCLES``) more cycles and
falls on the (H + 3)th clock edge after the request pin falls. ``refractory_cycles`` is
read on every cycle of the hold, so a change takes effect at once, and no setting gives a
hold shorter than ``MIN_HOLD_CYCLES`` (12 us). The largest setting gives 65,535 cycles
(1.31 ms).

A request that rises while ``ack`` is still high belongs to the event being served.
The differencer is held in reset for the whole of ``ack``, so such a request carries no
new contrast. It gives no word, ``ack`` stays high, and the hold starts again once the
request falls.

A request that rises in the last two cycles of the hold, or before the first clock edge
after ``ack`` falls, is treated in the same way, although the synchroniser passes it on
only after ``ack`` has fallen. ``ack`` then rises again on the third edge after the request
rose, one to three cycles after it fell, and no word is given.

If both requests are high, one event is served. The word reports ON when both are seen on
the same edge, and otherwise the polarity seen first. The later request is served by the
same ``ack``, and the hold runs from the later fall.

Timestamp
---------

The timestamp counter starts at 0 when reset is released and advances by one every
``TICK_CYCLES`` clock cycles (1 us at 50 MHz). It is free-running and wraps from 65,535 to
0 every 65.536 ms with no marker in the word. Words leave in the order of their requests,
and two requests are at least the minimum hold apart, so successive timestamps differ by
at least 12 ticks (``MIN_HOLD_CYCLES`` / ``TICK_CYCLES``). A consumer that sees a
timestamp smaller than the previous word's adds 2\ :sup:`16` ticks to its own extension
of the count. The difference of two successive
timestamps modulo 2\ :sup:`16` is the interval between the events exactly when they are
less than 65.536 ms apart. A longer gap cannot be told from one that is shorter by a whole
number of periods.

Full output
-----------

When a request is taken while the output still holds a word that has not been taken, the
logic captures the polarity and the timestamp on that edge and keeps ``ack`` low. The
pixel's latch stays set and its request high, so no event is lost. On the edge where the
old word is taken, the captured word is loaded, ``event_valid`` stays high, and ``ack``
rises. The timestamp is therefore the time of the request, not of the load. The pixel
cannot raise a second request before it has been acknowledged, so one captured word is
all that can wait.

Reset
-----

``rst`` sets ``ack`` and clears ``event_valid``, the word, the counter and the
synchronisers at once. ``ack`` stays high during reset, which clears every pixel latch and
holds the differencer in reset, and falls on the (H + 2)th clock edge after ``rst``
falls. A word that was not taken before reset
is lost. Every output is defined from the assertion of ``rst`` on.

At power-up ``rst`` must stay high for at least 100 us after vdd reaches 1.62 V. The
pixels' photoreceptors and regenerated biases settle in that time at 100 pA, so the level
that each differencer stores when ``ack`` first falls is the settled one. At 20 pA 100 us
is not enough, and no hold is given for light below 100 pA. The logic's own
hold of H cycles is not enough on its own. The figure comes from the pixel's start-up
benches (``startup`` and ``startup_threshold``), and the README gives their results.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Test
     - What it checks
   * - ``logic_bench``
     - benches/logic_bench.sv against a reference model in the testbench, with the
       product's ``MIN_HOLD_CYCLES`` and a 2-cycle tick so that 400 events cross the
       wrap. Seeded random ON, OFF, simultaneous and staggered requests, releases 0 to 600
       cycles after ``ack``, requests during the hold and after each of its last three
       edges, requests before the first edge after ``ack`` falls, events one to three
       edges after it, random refractory settings and random back-pressure. The model
       decides whether a request gives a word from when the pixel raised it against
       ``ack``. Every output is compared on every edge, every word taken is compared in
       order with the events the pixel raised, a word must not change before it is
       taken, and ``ack`` must stay high for ``MIN_HOLD_CYCLES`` after the requests fall.
       The run fails if it saw no wrap, no waiting word or no request of one of the
       kinds above.
   * - ``logic_reset``
     - benches/logic_reset.sv with the product's parameters. Every output bit is sampled
       on both clock edges from 1 ns after ``rst`` rises, through the release, the reset
       hold, an ON word left untaken and an OFF request that waits for it. It prints the
       number of output bits that were ever X or Z.
   * - event_readout_tb
     - tests/event_readout_tb.sv (pytest) with the product's parameters: exact ``ack``
       edges for each setting, and the word and its 50-cycle tick.

``python3 benches/logic_bench.py logic_bench`` and ``python3 benches/logic_bench.py
logic_reset`` compile and run either testbench with Icarus and print its summary. The
planted fault tests/faults/waiting_word_timestamp.patch loads a waiting word with the
timestamp of the load, which logic_bench must catch.
