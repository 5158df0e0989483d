Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan, and who worked concrete cases through it by reading and arithmetic. After the
first cut was simulated, its leak, power and layout plan were reviewed again in the same
way (cases 13 to 17), and the first cut itself was measured against the rows it lacked
(repairs R1 to R5). A reading of the plan and the specification added case 18. The readout
logic's event word and the behavioural model were reviewed in the same way once built,
with short runs of the logic in Icarus and of the model in Python (cases 19 to 26). The tables
keep every fault that was shown, its severity, the fix, and the row or run that covers it.
Rows named here are rows of ``signoff/pixel.toml`` unless marked otherwise; their current
figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model held only the photoreceptor and follower, about a quarter of the 1 nA
       to 2 nA latency, so it read 72% short against a 20% agreement limit.
     - blocks
     - The model integrates the differencer, comparators and latch delay, with their
       parameters taken from block runs at the same corner.
     - model_latency_low, model_latency_high
   * - 2
     - One current ratio of 13 for both comparators puts ON at 20% but OFF at 16.7%, and
       reset injection toward OFF takes it to the 15% floor.
     - blocks
     - R_on = 13 and R_off = 23, both centred on the injection of the reset switch.
     - threshold_on_typical, threshold_off_typical
   * - 3
     - The ON stage rests low and the OFF stage rests high, so equal output stages leave
       one latch set at release and the pixel requests forever.
     - blocks
     - The OFF path has one inversion more than the ON path.
     - startup (both requests low once armed), function_typical, function, and the
       planted fault that removes the extra inversion
   * - 4
     - Sizing the threshold by W/L alone puts M6 and the two comparator inputs in three
       model bins, tens of mV apart, so ON reads about 10% and OFF 14%.
     - blocks
     - M6, the comparator inputs and the pfet loads are each built from one unit device,
       in series or parallel; R is split between unit counts and current ratios.
     - threshold_on_typical, threshold_off_typical
   * - 5
     - A reset released before the differencer settles (about 3 us, 3.6 us at ff) returns
       its residue times 21 and fires an opposite event after each event.
     - blocks
     - The logic holds ack for at least 12 us whatever its setting.
     - function and function_typical count every wrong-polarity event, and each runs one
       event pair at the minimum refractory period
   * - 6
     - The OFF comparator takes about 1 us to recover after reset; with a short ack the
       latch sets again and reports a second event.
     - blocks
     - The latch is set-dominant: a request clears only while ack is high and its
       comparator is idle.
     - function and function_typical at the minimum refractory period
   * - 7
     - The ripple budget was held at the typical threshold; at ss the threshold at vdiff
       is about 74 mV, so the 50% limit of 37 mV lies below the planned 41 mV.
     - blocks at ss
     - The budget is held at ss, 33 mV with a 10% reserve.
     - ripple_excursion and ripple_events at every corner; the ripple bench prints the
       threshold it divides by (threshold_mv)
   * - 8
     - A 20:1 capacitor on a regenerated pfet gate leaves 2.4 mV per 50 mV edge, a 7% to
       9% current step; a MOS capacitor there sits near depletion.
     - blocks at ss
     - Each regenerated gate carries a cap_mim_m3_1 to vdd of at least 180 times its
       other capacitance.
     - ripple_events, ripple_excursion
   * - 9
     - ngspice's default gmin drifts the floating vx by about 60 mV/ms, more than the
       kit's own junction current, and skews slow measurements.
     - blocks (measurement)
     - The switch and dummy share one small diffusion on vx; ``[spice] options`` sets
       gmin to 1e-15 S.
     - vx_drift (the vx_leak block run, pending at tt and ff), threshold rows at ff,
       ripple at ff (200 us of vx drift inside the excursion)
   * - 10
     - A slow ramp lags the chain by the sum of its time constants and reads high while
       vx leaks.
     - costs margin
     - The threshold is found by bisection of the step size from a reset pixel, ten
       trials a polarity in one deck.
     - threshold bench
   * - 11
     - The noise table left out the white noise of M2, M3 and the Ib chain, and
       overstated the flicker.
     - cosmetic
     - Table corrected.
     - noise (a .noise estimate with the photocurrent's shot noise added)
   * - 12
     - The differencer settles linearly with a time constant of about 7 us, not by
       slewing in 1 us, so the latency budget was short.
     - costs margin
     - Latency re-budgeted at 4.8 us at tt.
     - latency at every corner

Second round: the leak cure and the layout plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - vx, vdiff and pd sit on MIM plates above the met2 column lines. ack falls a few ns
       before the switch opens, so 1.9 fF from one column line under the C1 array would
       leave about 57 mV at vdiff (OFF 9.6%, ON 34.7%), and 0.1 fF onto pd fires ON after
       every release.
     - blocks, drawn
     - No digital or column line runs under C1, C2 or C_C; the column lines run at the
       pixel's right edge under the differencer's hold, whose bottom plate is vdd. vx
       takes the top plates of C1 and C2 and pd the top plate of C_C.
     - release_step prints the step that the release leaves at vdiff, on the schematic
       and on the extracted pixel; coupling_pd, coupling_vsf, coupling_vx and
       coupling_vdiff of ``signoff/pixel_layout.toml`` (coupling_vx is pending); the
       threshold and ripple rows on the extracted pixel
   * - 14
     - The ff leak is the n+ junction on vx (0.365 um2, 0.67 pA at 85 C). A switch with no
       drain-source voltage removes none of it, and C2 alone would have to grow 30 times.
     - blocks at ff
     - The switch and dummy share one diffusion on vx (0.23 um2 drawn), and a pfet with
       gate, source and drain on vx cancels the rest with its p+ junction current.
     - leak_rate_typical (1 Hz at tt), leak_rate (50 Hz), leak_rate_stretch (10 Hz), on the
       extracted pixel
   * - 15
     - The tt and ss leak figures measure gmin, not the kit: three 1e-15 S shunts are the
       whole 0.06 mV/ms at ss.
     - measurement
     - The leak bench sets gmin to 1e-18 S for its own run.
     - leak_rate at ss, which reads near zero
   * - 16
     - The capacitors need about 1,950 um2 drawn one by one, not 1,600.
     - plan
     - Plan area 2,025 um2; the three 256 um2 holds are drawn 12.8 um by 20 um so that
       they sit side by side over the top band.
     - pixel.area_um2 from the sign-off of ``signoff/pixel_layout.toml``
   * - 17
     - Block benches lose their wire loads once the blocks are drawn, since LVS refuses
       ideal capacitors in the cells.
     - measurement
     - benches/loads.sp holds the estimated loads, and each block bench places them on the
       block's inner nodes by their expanded names.
     - differencer_step, comparator_trip

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Held out of reset at 100 pA, vdiff drifted 35 mV/ms at ff, so the pixel fired an OFF
       event about every 3 ms with no change of light. The vx_drift row started 5 us after
       the release and mixed the differencer's settling with the leak.
     - blocks at ff
     - The cure of case 14. The leak bench takes the drift from 300 us to 600 us after the
       release and divides the threshold at vdiff by it.
     - leak_rate_typical, leak_rate, leak_rate_stretch
   * - R2
     - The pixel drew 749 nW at ff: 228 nA through the latch and about 75 nA through the
       comparators' output inverters, all at 0.15 um.
     - blocks at ff
     - The latch and the output inverters take 0.5 um channels. The first ON inverter
       stays at 0.15 um, because at 0.5 um it doubled the OFF threshold sigma.
     - power_corners (250 nW at every corner) beside the locked power row at tt
   * - R3
     - The latch sets from a pulse of about 0.1 us at ss and ff, and nothing showed that it
       sets across mismatch.
     - blocks
     - The threshold search counts every firing trial whose request does not stay above
       90% of vdd to the end of its window.
     - latch_set, zero over 30 samples at every corner
   * - R4
     - The noise and photoreceptor step benches loaded vsf with a stand-in capacitor and
       made their own bias lines.
     - measurement
     - Both run on the whole pixel from the column fixture in benches/fixture.sp. The noise
       bench holds ack high, because .noise needs an operating point and vx floats once
       the pixel is armed.
     - noise, photoreceptor_stability
   * - R5
     - The crossings were run once with a 200 ns step and left out function, startup,
       power, comparator_trip and the leak run.
     - corners
     - ``make crossings`` runs each block's shortest bench at the four crossings with a
       50 ns step; the README keeps the table.
     - the crossing table in the README

Found while designing
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - ngspice's ``reset`` parses the deck again. If it drew new mismatch each time, the
       ten trials of one threshold search would run on ten pixels and understate the
       threshold sigma (6% would read about 4.5%).
     - blocks (measurement)
     - Every run of the sign-off command carries its sample's seed as an option, which
       ngspice applies again at each ``reset``; no deck sets a seed of its own.
     - threshold_one_draw: vdiff's reset level must agree to 10 uV across all trials of
       every mismatch sample. It reads exactly 0 in all 90 samples. A copy of one sample's
       deck run by hand, with the sample's seed option taken out and a new seed set before
       each reset, read 8.4 mV.

Third round: the event word and the model
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - An ON event is served and req_on falls; req_off rises one or two clock edges before
       ack falls, while ack is still high. The synchroniser passes it on only after the
       hold has ended, so the logic takes it for a new event and sends a second word
       (polarity OFF, timestamp 25) for a request that carries no contrast.
     - blocks
     - For as many cycles after ack falls as a request takes through the synchroniser, a
       request returns the logic to its hold without a word, as a request during the hold
       does. A real event cannot arrive that soon, because vdiff must first move by the
       threshold.
     - logic_bench, with requests in the last edges of the hold and just after ack falls
   * - 20
     - At steady 100 pA the model's noise at vsf read 0.87 mV to 0.89 mV rms against
       0.74 mV from the .noise run at tt, 18% to 21% high. The share of vfe's noise passed
       to vsf took the whole vsf spectrum's time constant (4.4 us) as the follower's pole,
       where the model's own follower pole is 0.19 us, so the follower's own noise was
       counted too large.
     - blocks
     - The share passed uses the model's own follower pole, and the follower's own noise
       makes up only the rest of the .noise variance (none at tt). The parameter file
       carries the .noise figure at vsf.
     - test_model: the model's rms at vsf within 10% of the .noise figure (2.5% low at tt)
   * - 21
     - The closed-form event time counted the ON trip from vdiff's reset level, not from
       the level that the release leaves (4.8 mV lower at tt). Its limit read 21.2%
       against the full model's 20.1%, and steps of 20.5% and 21% had no event in the
       closed form but fired in the model.
     - medium
     - The limit counts from the released level.
     - test_model: the full model fires 3% above the closed form's limit and not 3% below,
       for both polarities
   * - 22
     - The closed form given the OFF trip and a falling step returned -0.35 us, because it
       took the ON form of the limit for both signs.
     - low
     - The limit carries the sign of its trip, and the closed form takes the OFF trip for a
       falling step.
     - test_model: closed form against Eq. 5 integrated for a falling step
   * - 23
     - The differencer's extraction set C_T from vx's jump as C1 / C_T, but vdiff moves in
       the same instant, so the model's own equations jump by C1 / (C_T - C2^2 / (C2 + C_d)).
       A round trip through the model read C_T 0.84% low.
     - low
     - The extraction solves the jump with vdiff's load.
     - the model bench's agreement rows
   * - 24
     - The plan's reset time constant of about 3 us at tt reads 3.6 us from the model's
       parameters and 3.8 us to 4.2 us from comparator_trip, so three of them take up to
       12.5 us (ss) against the 12 us minimum hold.
     - medium
     - None in the logic. The differencer is in reset from the moment a request rises,
       before the 12 us hold starts at the request's fall, and the function bench's case
       at the minimum refractory period has no false event at any corner.
     - function (its case at the minimum refractory period), release_step; the model bench
       prints reset_tau_us
   * - 25
     - The plan's latency budget of 4.8 us at tt and closed-loop time constant of about
       7 us read 8.3 us and 10.1 us from the model and 8.3 us on the drawn pixel.
     - medium
     - None. The row is 20 us, and the figures in the README and datasheet come from the
       runs.
     - latency, model_latency_high; the model bench prints closed_tau_us
   * - 26
     - A comment in the model's tests gave the time constant at 1.01 nA as 0.46 us, where
       the value it asserts is 0.92 us.
     - low
     - The comment was corrected.
     - none needed
   * - 27
     - The start-up bench called the pixel armed at ack's last fall, while the ON load gate
       still fell at 1.69 nA into 512 fF.
     - blocks
     - A start-up path, and a bench that steps the light.
     - startup, startup_threshold
   * - 28
     - The 100 us power-up hold was shown at 100 pA only. At 20 pA the first OFF
       threshold falls to 10% or less.
     - medium
     - The documents give the hold at 100 pA only.
     - none; runs by hand
