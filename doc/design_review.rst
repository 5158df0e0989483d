Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan, and who worked concrete cases through it by reading and arithmetic. A second
reading of the plan and the specification added case 13. The table keeps every fault
that was shown, its severity, the fix, and the row or run that covers it. Rows named here
are rows of ``signoff/pixel.toml``; their current figures are in the README.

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
     - model_latency_low, model_latency_high (the model is not built yet and both rows
       are pending)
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
   * - 13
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
