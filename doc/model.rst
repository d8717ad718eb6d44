Channel model and calibration
=============================

The model (``aquaslope/model.py``) predicts the TimeDIFF of a hit from a few block parameters,
fast enough to sweep hundreds of charges at each corner. Every parameter comes from small
ngspice runs that the ``model`` bench makes at its own corner through the sign-off header and
netlist, with the OTA as extracted from its layout and every other block as its schematic. No
figure is typed in from an earlier run and nothing is kept between runs.

Equations
---------

A detector pulse of charge Q (1 ns rise, 4 ns fall) reaches the CSA through the detector's own
pole, R_det C_det = 1 ns. The CSA integrates it with the finite-gain charge gain

    k_Q = 1 / (C_f + (C_f + C_det + C_in) / A0)

and the closed-loop rise 1 / (1 + a s + b s^2). The shaper adds G / ((1 + s tau1)(1 + s tau2)).
The shaper's differential output per coulomb is then

    v(s) / Q = k_Q G I(s) / (s (1 + s R_det C_det)(1 + a s + b s^2)(1 + s tau1)(1 + s tau2))

with I(s) the unit pulse. We take its impulse response from the poles and residues, convolve it
with the pulse on a 5 ps grid, and scale it by Q, since every block is linear at these levels.

Each comparator trips when the shaper output passes its level V_i and a delay has passed,

    t_trip,i = t(v = V_i) + t0_i + k_i / sqrt(s_i)

where s_i is the slope of v at V_i. The k / sqrt(s) term is what an integrating preamplifier
gives on a ramp: its output grows as s t^2, so the time to a fixed latch level falls as the
root of the slope. A step overdrive V_od gives a delay of t0 + k^2 / (2 V_od) in the same
model. TimeDIFF is t_trip,2 - t_trip,1. A charge whose edge never passes V_2 gives none, and
neither does one where comparator 2 trips first, since ``timediff`` is ``q1 & ~q2``.

Block runs
----------

=====================  ==========================================================================
Deck                   What the model takes from it
=====================  ==========================================================================
``model_dac``          THR1, THR2 and REF at the channel's codes (operating point)
``model_comparator``   V_i, t0_i and k_i of both comparators, fitted to seven ramps of 1.5 to
                       100 mV/ns at the comparator inputs (200 ohm source, clamps released 5 ns
                       before each ramp, thresholds from ``model_dac`` through 10 kOhm)
``model_feedback``     C_f of the network in each range, from the current that its driven
                       outputs put into its held inputs
``model_csa``          A0 (OTA gain in its loop at 10 kHz), C_in (OTA input admittance from 0.3
                       to 3 MHz), the closed-loop rise (a and b fitted to the CSA's output per
                       detector current up to 100 MHz, detector pole taken out), G, tau1 and
                       tau2 (shaper output over CSA output up to three times its pole), and the
                       .noise spectrum of the shaper output in each range
``model_channel``      the transistor TimeDIFF of a 20 fC hit in the high range, at tt only
=====================  ==========================================================================

The comparator level V_i is referred to the shaper's differential output, so it holds the
coupling loss of the AC-coupled inputs and the comparator's own offset. The bench prints the
difference from the DAC tap as ``comparatorN_offset_mv``. The comparator fit's worst residual
over the seven ramps is printed too (``comparatorN_fit_ps``, 14 to 27 ps over the three corners).

The bench prints ``csa_gain_<range>_error_pct``, the finite-gain k_Q against the CSA's measured
output at 10 to 100 kHz, as a check of A0 and C_in. It is 0.3 to 0.8%.

Calibration
-----------

The model sweeps 121 charges spaced evenly in log from 4 to 40 fC (low range) and from 10 to
100 fC (high range). For each range and corner it fits three curve forms and inverts each one
analytically:

==================  =======================================  ===============================
Form                TimeDIFF                                 Charge from TimeDIFF
==================  =======================================  ===============================
``inverse``         k / Q                                     k / TD
``inverse_offset``  k / (Q - q0) + t0                         q0 + k / (TD - t0)
``logarithm``       tau ln((Q - q1) / (Q - q2)) + t0          (q1 - r q2) / (1 - r),
                                                              r = exp((TD - t0) / tau)
==================  =======================================  ===============================

``inverse`` is the form of Integrated readout systems for particle detectors, section 3.3
(equation 3.14), which follows from a linear edge whose slope grows with the charge. It misses
the low end of each range, where the thresholds are no longer small against the pulse.
``logarithm`` is what a single-pole edge v = A Q (1 - exp(-t / tau)) gives, with q1 and q2 the
charges whose final values just reach the two levels. Each fit starts by least squares in
ln TD, every point weighted by 1 / |d ln TD / d ln Q| so that its residual reads as a charge
error, and ends with a Nelder-Mead search for the smallest worst recovered-charge error. The
form with the smallest worst error is kept, and ``cal_error_<range>_pct`` is that error. A
charge that gives no TimeDIFF counts as 100%, and a range where fewer than five charges give one
gets no curve and 100%. In the same way ``td_error_pct`` is 100% when the model or the
transistor run gives no TimeDIFF for the 20 fC hit. Every form's worst error is printed as well
(``cal_error_<range>_<form>_pct``).

In ``.ci/run`` on a clean clone of commit eba0c98, ``logarithm`` was kept in both ranges at
every corner, with worst errors of 0.87 to 0.91% (low) and 0.92 to 1.06% (high). ``inverse``
gave 26.5 to 27.5% (low) and 22.5 to 27.3% (high), and ``inverse_offset`` 2.0 to 2.2% and 1.3 to
2.0%. The datasheet gives the coefficients.

Agreement with the transistors
------------------------------

``model_channel`` runs the whole channel (OTA extracted, sequencer cosimulated, the high range
loaded through the serial interface during reset) with two 20 fC hits. The first only starts a
reset, because the reset after power-up stores THR1 about 1 mV high (Configuration register and
serial interface, First hit after a restart). The second hit comes about 60 ns after the next
ready. ``td_error_pct`` is the model's TimeDIFF at 20 fC against that hit's. At tt in the same
CI run the model gave 1.969 ns and the transistors 1.964 ns, 0.26% apart. The transistor run is
made at tt alone, where the specification compares the two, and takes about 130 of the bench's
182 s there (one thread, with CI's other runs sharing the machine). At ss_cold and ff_hot the
bench took 44 and 57 s.

TimeDIFF-referred noise
-----------------------

The noise that TimeDIFF delivers is estimated from the .noise spectrum S(f) of the shaper's
differential output (10 kHz to 1 GHz, the band of the ``enc`` bench) and the slopes at the two
crossings. With R(tau) the autocorrelation that S gives,

    sigma_TD^2 = R(0) (1 / s1^2 + 1 / s2^2) - 2 R(TD) / (s1 s2)
    sigma_Q = sigma_TD / |dTD / dQ|

and dTD/dQ is taken from the model at plus and minus 2% of the charge. The bench prints
``td_noise_<range>_min_fc`` and ``td_noise_<range>_max_fc`` at both ends of each range. ngspice
has no periodic noise analysis, so these are estimates from a stationary spectrum, as ENC is.
The noise of the comparators themselves is left out (it is in the ``enc`` bench's
``comparator_noise_uv``).

In the same CI run, at the low end of each range the figure is close to ENC (0.39 to 0.45 fC at
4 fC, 0.52 to 0.58 fC at 10 fC). At the high end it is 5.4 to 6.3 fC at 40 fC and 8.8 to 10.0 fC
at 100 fC, because
TimeDIFF there is short and flat (dTD/dQ is about 2.5 ps/fC at 100 fC) and the two slopes
differ, so the slow part of the baseline noise no longer cancels. Most of that part lies below
1 MHz. A hit that comes soon after a reset sees less of it than the stationary estimate says.
