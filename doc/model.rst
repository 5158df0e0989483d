Behavioural model
=================

The model in model/ follows the pixel stage by stage, with the large-signal equations of
Physical Modeling and Parameter Extraction for Event-based Vision Sensors (Section II,
Eq. 5 and 6) for the photoreceptor and the follower, and its first-order autoregressive
noise (Section IV). Every voltage is a change from the settled, reset pixel, and the
equations are integrated by forward Euler, 2 ns a step for the agreement runs and 5 ns for
the S-curve. Its parameters come from block runs of the schematics, with the wire loads of
benches/loads.sp, at the same corner, and are written to one parameter file a corner.

Equations
---------

The photoreceptor (Eq. 5) moves vfe toward the level of the photodiode current
I_PD = I_photo + I_dark:

    dv_fe/dt = A / ((1 + A) C_C) * (I_PD - I_PD0 exp((zeta + A) v_fe / (A zeta V_T)))

The follower (Eq. 6, for an nfet) charges its own load C_S and C1 into the floating vx:

    C_LSF dv_sf/dt = I_BSF (exp((v_fe - zeta_sf v_sf) / (zeta_sf V_T)) - 1) + C1 (C2 dv_diff/dt + I_leak) / C_T

with C_LSF = C_S + C1 (1 - C1 / C_T), where C_T is the whole capacitance of vx. Once the
reset opens, vx holds its charge, so

    v_x = (C1 v_sf + C2 (v_diff - v_release) + Q_leak) / C_T,   dQ_leak/dt = I_leak

and M6 works against the load current I_diff into the load C_L of vdiff:

    C_L dv_diff/dt = I_diff (1 - exp(v_x / (zeta_6 V_T))) + (C1 C2 / C_T) dv_sf/dt

The last two equations are solved together at each step. The closed-loop gain is
G = C1 / C2 and the closed-loop time constant C_L C_T / (g_m6 C2), with
g_m6 = I_diff / (zeta_6 V_T).

Each comparator is a current-limited stage x that runs from 0 at rest to 1 at its
inverter's switching level. The comparator inputs are M6's unit device, so they share
zeta_6. With s = exp((v_diff - v_trip) / (zeta_6 V_T)):

    ON:   T_on dx/dt = 1 - s (1 + k_on (x - 1))
    OFF:  T_off dx/dt = s (1 - k_off (x - 1)) - 1

x is held at 0 or above. The drain factor k is the share by which the input current rises
with its drain voltage across the swing to the switching level, so a stage just past its
trip settles toward the switching level instead of crossing it. The request rises a
latch delay after x reaches 1. A light increase raises vfe and vsf and lowers vdiff, so ON
trips below vdiff's reset level and OFF above it.

Noise is added at vfe and at vsf as AR(1) processes, X(n) = X(n-1) + (e(n) - X(n-1)) dt/tau
(Eq. 19), with the drive's deviation set from Eq. 23 so that X has the variance of the
.noise run. The front end's time constant scales as 1/I_PD from its value at 100 pA.

The closed-form event time is Eq. 27, t = tau ln(C (1 + C_inf) / (C - C_inf)), with tau of
Eq. 10 at the light after the step and C_inf = exp(-V_trip zeta_sf / (G V_fe)) - 1, where
V_fe = A zeta V_T / (zeta + A) is vfe per e-fold of current and V_trip is the trip's
distance from the level that the release leaves at vdiff, negative for ON. C_inf is
negative for the OFF trip, where the same form holds for falling steps. It gives the event
time of steps that are slow against the follower and the differencer, and the tests hold
it against Eq. 5 alone and its limit against the full model.

Parameters
----------

model/bench.py runs the block decks of benches/model at the corner, fits the parameters and
writes parameters.json in its run folder.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - A, zeta
     - photoreceptor with its follower, operating points at 100 pA, 200 pA, 1 nA and 2 nA:
       A from vfe against vpd, zeta from vfe per e-fold of current
   * - I_dark
     - the same operating point at 100 pA, the current into the bench photodiode (kit
       junction and {idark})
   * - C_C
     - the photoreceptor's step from 100 pA to 200 pA, fitted to Eq. 9
   * - zeta_sf, I_BSF, C_S
     - the follower into the armed differencer: two operating points 20 mV apart, its
       supply current, and a 10 mV step of vfe fitted by the equations above
   * - I_diff, zeta_6
     - the differencer in reset: half its supply current, and the move of the reset level
       when the bias current doubles
   * - C1, C2, C_T, C_L
     - the differencer released, with a 2 mV step of vsf: C1 / C_T from vx's jump, G from the
       settled step, the closed-loop time constant from vdiff; C2 from the added drift of
       vdiff with 2 pA into vx over 300 us to 600 us (gmin 1e-18 S)
   * - I_leak, release step
     - the same long run without the added current, and vdiff's step at release
   * - trips, T, k, latch delay
     - the comparators and latch: trip levels from a slow sweep of vdiff, then the delay
       to the request from steps 3, 8, 20 and 60 mV beyond each trip
   * - noise at vfe and vsf
     - .noise from 10 Hz to 10 MHz at 100 pA with the photocurrent's shot noise added;
       vfe's time constant is S(0) / (4 sigma^2), with S(0) the median density from 300 Hz
       to 3 kHz; the follower adds the part of vsf's variance that vfe's noise does not
       bring through the model's own follower pole, C_LSF V_T / I_BSF, behind that pole

The parameter file is refused when a value is missing, unknown, not a finite number, of the
wrong sign, or when the ON trip does not lie below the reset level and the OFF trip above it.

Agreement
---------

The same bench runs the whole drawn pixel (its extraction) for steps from 100 pA to 200 pA
and from 1 nA to 2 nA, released 10 us before the step as the latency bench is, and the
model for the same steps. It prints the magnitude of the model's error against the
transistors (error_low_pct, error_high_pct), which must stay within 20% at every corner,
with the closed-form time of the 1 nA to 2 nA step and the differencer's closed-loop and
reset time constants and the follower's.

`make model CORNER=tt` runs the bench at one corner, and `make scurve IPH=100p` runs 100
noisy trials a contrast around the threshold at that light and prints and plots the share
that fires ON within 100 us of the step, with the nominal contrast threshold at 50%.
