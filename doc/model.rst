==========
Loop model
==========

The loop model predicts how fast the linear-in-dB AGC settles after a step
of its input amplitude. It follows the paper *Improved Dynamic Model of
Fast-Settling Linear-in-dB Automatic Gain Control Circuit* (Sections II and
III). The VGA multiplies its input by alpha exp(Vctrl/VT) (eq. 1), a peak
detector takes the envelope of the output, and a gm-C integrator drives Vctrl
with gm (Vref - Vpd) into C (eq. 4). Together these give eq. (5)::

    dVctrl/dt = omega_gm (Vref - alpha E(t) exp(Vctrl/VT)),   omega_gm = gm/C

where E(t) is the input envelope. The model uses the paper's parameters.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - VT
     - 0.6 V
   * - Vref
     - 0.24 V
   * - gm, C
     - 1 mS, 2 pF (omega_gm = 5e8 rad/s)
   * - alpha
     - 0.1
   * - m (modulation index)
     - 0.9
   * - A (input amplitude before the step)
     - 1 mV

The loop time constant is tau = VT/(omega_gm Vref) = 5 ns.

The code is in ``src/groundwork_agc/model``. ``first_order.py`` and
``second_order.py`` hold the closed forms and the numerical integrations,
``settling.py`` finds the settling time on a numerical solution, ``peer.py``
runs the ngspice peer, and ``report.py`` writes the tables and the plot. You
run the whole comparison with ``make model``, which takes about 40 s with two
ngspice runs side by side. The numerical integrations use
``scipy.integrate.solve_ivp`` (DOP853, rtol 1e-9), and every closed-form
settling time is solved with ``scipy.optimize.brentq``.

Settling time
-------------

The settling time is the one that eq. (16) solves for. After the step, the
VGA output envelope must come within 1% of the step's size, that is within
0.01 abs(k) Vref of Vref, and stay there. The strict settling time, within 1%
of the final value (0.01 Vref), is computed beside it in every table. The two
are equal at k = 1, and for k above 1 the strict band is the narrower.

In every form the settled quantity is the VGA output envelope, which jumps to
(1 + k) Vref at the step. This is the envelope of eq. (15) and the one that
the transistor benches measure.

As a hand check of (16) at k = 9, tau = 0.6 V x 2 pF / (1 mS x 0.24 V) = 5 ns,
and Ts = 5 ns x ln(109/10) = 11.94 ns. The model, its numerical integration
and the peer all give 11.94 ns (``tests/test_model.py``).

The measurement on a waveform file is ``groundwork_agc.measure.settling``. It
reads a table such as ngspice ``wrdata`` writes, and fails with the file name
and line when the file is missing, empty, not numeric, not finite or not
rising in time. It returns the last time that the envelope enters its band.
An envelope that ends outside the band, or stays inside for less than the
hold time that you ask for, raises ``NotSettled`` instead of giving a number.

First order
-----------

With w = exp(-Vctrl/VT), eq. (5) becomes linear, dw/dt = -w/tau +
(omega_gm alpha/VT) E(t). For the envelope-modulated input (2) this gives
eq. (8) and the steady-state output (9), and for the step (13) it gives (14),
(15) and (16). The model integrates (5) itself, in Vctrl, and compares.

.. list-table::
   :header-rows: 1

   * - Check
     - Cases
     - Largest error
   * - Vctrl against (8), from 0.1 V off the settled point
     - omega_e tau = 0.1, 1 and 10
     - under 1e-4 relative
   * - Output envelope against (9), after 15 tau
     - omega_e tau = 0.1, 1 and 10
     - under 1e-4 relative
   * - Vctrl against (14), envelope against (15)
     - k from -0.9 to 100 (nine values)
     - under 1e-4 relative
   * - Settling time against (16), strict time against (15)
     - k from -0.9 to 100 (nine values)
     - under 1e-4 relative

Two printed details differ from the model. In the paper's copy, the bracket
of (7) and (8) is divided by VT once more, which would give a logarithm of a quantity in 1/V,
so the model leaves that division out. Eq. (9) ends with cos(omega_e t),
where the carrier cos(omega_c t) belongs.

Second order, pole on the input envelope
-----------------------------------------

The paper's second-order loop puts a detector pole omega_p between the peak
detector and the gm-C filter, and eq. (11) models it by filtering the input
envelope before it is multiplied by the VGA gain. After the step (13), the
filtered envelope is A (1 + k - k exp(-omega_p t)), and (5) becomes::

    dVctrl/dt = omega_gm (Vref - alpha A exp(Vctrl/VT) (1 + k - k exp(-omega_p t)))

With w = exp(-Vctrl/VT) and b = omega_gm alpha A/VT, this is linear in w::

    dw/dt + w/tau = b (1 + k - k exp(-omega_p t))

The loop starts settled, so w(0) = w0 = alpha A/Vref = b tau. A particular
solution is b tau (1 + k) - b k exp(-omega_p t)/(1/tau - omega_p), and the
homogeneous part C exp(-t/tau) takes the rest of w(0). With
r = omega_p tau = omega_p VT/(omega_gm Vref), the result is::

    w(t)/w0 = 1 + k - k/(1 - r) exp(-omega_p t) + k r/(1 - r) exp(-t/tau)

    Vctrl(t) = VT ln(Vref/(alpha A)) - VT ln(w/w0)
             = VT ln(Vref/(alpha A (1 + k))) - VT ln(1 + k/(1 + k) (exp(-omega_p t) - r exp(-t/tau))/(r - 1))

    Vout(t) = (1 + k) Vref/(w/w0)
    Vpd(t)  = (1 + k - k exp(-omega_p t)) Vref/(w/w0)

Here Vout is the VGA output envelope and Vpd the input of the gm-C filter.
At t = 0, w/w0 = 1, so Vctrl is the settled VT ln(Vref/(alpha A)), Vout is
(1 + k) Vref and Vpd is Vref. As t grows, w/w0 tends to 1 + k, and both Vout
and Vpd tend to Vref. When omega_p meets 1/tau (r = 1), the two exponentials
merge into (1 + k) - k (1 + t/tau) exp(-t/tau), which the code uses there.
When omega_p is far above 1/tau, the form reduces to (14) and (15).

The model departs from the printed eqs. (17) and (18). They hold the same
two exponentials and the same factor omega_p VT/(omega_gm Vref) - 1, but not
the coefficients above. The bracket of (18) does not reduce to Vref, either
at t = 0, where it gives Vref/(omega_p VT) (1 + 1/(r - 1) - 1/r + 1/(1 + k)),
or at infinity, where it gives Vref/(omega_p VT), which is not a voltage. The
printed (17) lacks the factor k/(1 + k) on the pole terms and does not return
VT ln(Vref/(alpha A)) at t = 0. The form above is derived again from (11), and
a numerical integration checks it.

Vout falls or rises monotonically from (1 + k) Vref to Vref for every k above
-1, because d(w/w0)/dt = k omega_p/(1 - r) (exp(-omega_p t) - exp(-t/tau))
keeps the sign of k. The settling time is therefore a single root, which
``brentq`` finds. The check is a numerical integration of the same system
with the pole as a second state, d(Ef)/dt = omega_p (E - Ef), for
omega_p/omega_gm of 1/20 and 1/100 and k from -0.9 to 100. The brentq and
integrated settling times, both definitions, and Vctrl along the whole
transient agree within 1e-4 relative at every one of these points.

Second order, pole in the loop
------------------------------

In the transistor loop the detector pole filters the VGA output, which is
inside the loop, rather than the input envelope. The model integrates::

    dVctrl/dt = omega_gm (Vref - Vpd)
    dVpd/dt   = omega_p (alpha E(t) exp(Vctrl/VT) - Vpd)

This form has no closed solution. For small steps it has the damping
zeta = 0.5 sqrt(tau_L/tau_d), with tau_L = tau and tau_d = 1/omega_p, so it
rings when the detector pole is slow. At the paper's ratios of 1/20 and 1/100,
zeta is 0.18 and 0.08, and the envelope rings for several periods. The
settling time is then the last entry into the band, which the integration
finds from the band crossings. Steps are held to the shortest time constant,
so that no excursion out of the band falls between two steps. The settling
time jumps by up to half a ringing period where a peak just touches the band
edge, which is why the curve of this form in the plot is not smooth.

With the pole far out (50 omega_gm), the in-loop settling time comes within
2% of (16). Its settling time depends only on tau_L, tau_d and k.

Transistor loop and finding 7
-----------------------------

The transistor loop has tau_L = 160 ns and tau_d = 60 ns (zeta = 0.82), and the
hold-capacitor fault of design review finding 7 raises tau_d four times, to
240 ns (zeta = 0.41). The in-loop form gives these settling times, with the
peer beside each. The table also holds the reviewer's 50 ns and 200 ns.

At 60 ns the model settles at k = 9 in 0.49 us, well under the 1 us limit.
With four times the hold capacitor it takes 1.64 us, which fails the limit by
0.64 us. The reviewer's model with 50 ns and 200 ns gave 1.2 us for the fault,
and this model gives 1.47 us for that case. These figures are without current
limits, which the next section adds with the transistor loop's own figures.

Predicting the transistor loop
------------------------------

``make model-vs-loop`` (``python -m groundwork_agc.model.predict``) feeds the
in-loop form with the transistor loop's own figures at each corner and sets
its settling beside the step bench's. It reads the run folders that the last
``signoff run signoff/agc.toml`` left under ``build/signoff/agc/spec``, and
that run's ``report.json`` for its verdict and time, and writes
``doc/model_vs_loop.rst``. A missing report, corner, log or figure, a figure
printed twice and a figure that is not a positive number each stop it with an
error before it writes anything.

.. list-table::
   :header-rows: 1

   * - Model quantity
     - Bench figure
   * - VT and alpha of (1)
     - ``vt_v`` and ``alpha`` of ``vga_ac``, fitted over the central 20 dB
   * - tau_d = 1/omega_p
     - ``tau_ns`` of ``pd_pole``, the fitted decay of the hold nodes
   * - detector slope
     - ``slope`` of ``pd_pole``, at 125 mV a side
   * - gm and C
     - ``gm_us`` and ``c_vctrl_pf`` of ``clamp``, C_I with the devices on
       ``vctrl``
   * - current limits
     - ``source_ua`` and ``sink_ua`` of ``clamp``, 0.6 V off balance
   * - settled level
     - ``level_up_mv`` and ``level_down_mv`` of ``step``

The model's output is the detector's rise, the slope times the output
amplitude a side, so the model's Vref is the slope times the settled level a
side, and tau_L = VT C/(gm_I slope A). The transconductor's current
gm (Vref - Vpd) is held between the sink and source limits, which bounds the
slew of Vctrl at the limit over C. The detector stays a linear pole in both
directions. Each step starts from the settled loop, k = 9 from 10 mV a side and
k = -0.9 from 100 mV, as in the step bench.

The figures are taken as the benches print them, and none is adjusted to
bring the model nearer the bench. A prediction more than 10% from the bench is
a listed miss.

For the sweeps the in-loop form is solved by ``second_order.settle_in_loop``,
a fixed-step fourth-order Runge-Kutta in plain floats with 20 steps in the
shorter of tau_L and tau_d, each band crossing placed by linear interpolation.
It agrees with the ``solve_ivp`` form within 2e-4 at every point of
``tests/test_model.py``, with and without current limits. ``make model``
times it at k = 9 beside one peer run of the same case and prints both (see
Results).

The long form of the step bench (``benches/step_long.sp``, ``make
step-long``) runs at tt outside CI and steps the input by k = 1, 3 and 30 and
back, 2 us a phase, so that the comparison covers the step form (13) over k.
Its figures are in ``doc/step_long.csv``, which ``make model-vs-loop`` reads.
The table in the repository comes from ``make step-long`` on 672d848
(2026-12-24), which took 296 s on one thread.

.. include:: model_vs_loop.rst

After a step down, and after the small steps of the long form, the model comes
near the bench, within -0.5 to +10.9% at k = -0.9 at the five corners and
+4.7 to +19.6% over k = 1, -0.5, -0.55, -0.75 and -0.968 at tt. After a large
step up it is two to seven times too fast (k = 3, 9 and 30). There the
clipped output charges the hold nodes far above the reference, their 5 uA
sinks discharge them at about 2 V/us, and the integrator keeps Vctrl falling
at its 40 uA limit until they come down, while the model's detector is a
linear pole of about 20 ns that lets the hold nodes fall as fast as the
output. The current limit alone does not close the gap, because at 40 uA
into 3.84 pF Vctrl moves VT ln 10 in under 50 ns. These misses are open rows
(``miss:model_step_up``, ``miss:model_settle_down_ss`` and
``miss:model_small_steps_tt``).

The fitted law also places the settled Vctrl after the step up 86 to 93 mV
under the bench at 100 mV a side, and within 2 to 6 mV after the step down at
10 mV. The first lies near the low-gain end of the control range, outside the
central 20 dB over which VT and alpha are fitted. The model's dynamics do not
depend on this placement.

At tt the hand figure (16) at the loop's tau_L is 0.292 us at k = 9. The model
gives the same with the detector pole moved far out, and 0.161 us with the
measured tau_d. The detector's pole moves the slower of the loop's two poles
from 1/tau_L = 1/(122 ns) to about 1/(97 ns), a root of
tau_L tau_d s^2 + tau_L s + 1 at zeta = 1.25, and the lagging detector keeps
the integrator's current up while the output falls, so the envelope enters
the 9% band of (16) sooner. It does not undershoot. The figures are those of
``tests/test_predict.py``, from the same runs as the table.

B-source peer
-------------

The peer is ``peer/agc_loop.sp``, a behavioural ngspice loop that
``groundwork_agc.model.peer`` runs in batch on one thread. The input envelope
is a PWL step of k at 2 ns with a 1 ps edge. It feeds an in-phase carrier
E(t) cos(omega_c t) and a quadrature carrier E(t) sin(omega_c t), each
multiplied by alpha exp(Vctrl/VT) in a B source. The detector takes
sqrt(I^2 + Q^2), which is the exact envelope at every time point with no
ripple. A G source drives gm (Vref - Vpd) into C, and an RC pole with
R = 1/(omega_p x 1 pF) gives the second order. The run starts settled, with
``uic`` and initial conditions on both capacitors.

The paper's captions give omega_c = 2 GHz. The peer reads that as
omega_c = 2e9 rad/s (318 MHz). The carrier has no effect on the envelope,
so any carrier works. The time step is tau/100 = 0.05 ns, and each run takes
0.1 s (first order) to 4 s (in loop at 1/100).

Every value in the deck is a ``.param``, and the runner replaces the values of
the named ones in a copy of the deck, so one deck serves every k and pole.
``second`` and ``inloop`` choose the form, and each form is compared with the
model form that it implements.

.. list-table::
   :header-rows: 1

   * - Peer form
     - ``second``, ``inloop``
     - Compared with
   * - first order
     - 0, 0
     - eq. (16), and (15) for the strict time
   * - pole on input
     - 1, 0
     - the closed form above, solved by brentq
   * - pole in loop
     - 1, 1
     - the numerical in-loop form

Results
-------

The tables below are written by ``make model``
(``python -m groundwork_agc.model.report``). The same figures, with the
model at 30 values of k, are in ``doc/model_fig5.csv``. The peer agrees with
the model within 0.11% at every tabulated k in every form, against the 2%
limit. The largest difference is the first order at k = 100, where the
settling time is only 3.4 ns.

.. include:: model_results.rst

Fig. 5 of the paper
-------------------

``make model`` also draws the settling time against k for the first order and
both second-order forms at 1/20 and 1/100, as in the paper's Fig. 5. The lines
are the model and the circles the peer. The plot is ``doc/model_fig5.svg``,
written as plain SVG by ``report.py`` because no plotting package is
installed.

.. image:: model_fig5.svg

The copy of the paper in the project holds the caption of Fig. 5 but not its
plotted points, so the curves can be compared with the paper only in shape.
As in the paper, settling falls as k rises, the second order is slower than
the first, and the slower pole (1/100) is the slower loop. The first-order
estimate (16) lies well under both second-order curves at these ratios, and
it holds only when omega_p is well above omega_gm. The paper's text says
instead that the first-order estimate is valid only for a small
omega_p/omega_gm, which the model does not bear out. The pole-on-input form of
(11) settles 1.5 to 10 times faster than the pole in the loop at the same
ratio, because it does not ring. The transistor loop is predicted with the
in-loop form.
