Real-number model
=================

``model/umaveld_model.sv`` is a real-number SystemVerilog model of the whole stage for chip simulations. It runs in Verilator 5.046 (``--binary --timing``) and Icarus 13 (``-g2012``), and both give the same samples, because the model moves in fixed 10 ps steps. Its parameters come from the model bench (``tools/model_bench.py``), which characterises the stage at the run's corner through the netlist that signoff gives, then runs the same full-scale step on the transistors and in the model.

How it works
------------

In phase 1 the model tracks the differential input and holds its outputs at the common mode. When phase 1 ends, the last input is the sample ``vs``. Phase 2 starts ``PHASE_DELAY`` after CK2 rises (with EN high), as P2 does in the phase generator, and the stage then behaves as a two-pole opamp in its loop. We write the differential output as ``y`` and the integrator of the first stage as ``x``::

    G     = 2 * A0 * beta / (1 + A0 * beta)
    yf    = G * vs + n                     n: one normal draw of rms NOISE_RMS a sample
    wu    = wn / (2 * zeta)                loop unity-gain frequency
    p2    = 2 * zeta * wn                  output pole
    dx/dt = wu * clip(yf - y, -SR / wu, +SR / wu)
    dy/dt = p2 * (x - y)

For a small error this is the second-order loop ``y'' + 2 zeta wn y' + wn^2 y = wn^2 yf``. For a large one the integrator's input saturates, as the input pair does, so ``x`` moves at the slew rate ``SR`` and ``y`` follows it through the output pole. The outputs are ``VOCM + COMMON_MODE_ERROR +- y/2``, each clipped to the rails.

The phase logic follows the phase generator. Phase 1 is CK1, or EN low, or the start-up hold not yet full. The hold is a four-stage shift register that shifts in a one on every CK1 rising edge and is cleared by EN low, so phase 2 comes only after four CK1 rising edges with EN high. Between the phases (the clock gaps and the CK2-to-P2 delay) the state is held. The model takes the stage as unpowered below 1.0 V of supply or 10 uA of bias current and then puts both outputs at VSS. These two thresholds only flag a missing supply or bias and are not measured.

The update runs half a step off the 10 ps grid (at 5 ps, 15 ps and so on), so that a clock edge placed on the grid never races it in either simulator. The noise comes from a seeded 64-bit generator of our own, because the simulators' random functions differ.

Ports
-----

=====================  =========  ====================================================
Port                   Type       Use
=====================  =========  ====================================================
inp, inn               real, in   input, tracked in phase 1
vocm                   real, in   output common-mode reference
vicm                   real, in   opamp input reference (not used by the model)
ibias                  real, in   bias current in A, 20 uA nominal
vdd, vss               real, in   supply rails, which also clip the outputs
ck1, ck2, en           logic, in  two-phase clock and enable
outp, outn             real, out  outputs
=====================  =========  ====================================================

Parameters
----------

The defaults are the figures of ``make model`` at tt (1.20 V, 27 C) on the extracted ota.

=====================  ===========  =========  ===========================================================
Parameter              Default      Unit       Measured by
=====================  ===========  =========  ===========================================================
OPEN_LOOP_GAIN         2734.3       V/V        open-loop AC of the ota with bias, loaded as in phase 2, at 1 Hz
FEEDBACK_FACTOR        0.41309                 loop gain (double injection) over open-loop gain, 1 to 10 MHz
SLEW_RATE              0.18120      V/ns       large charge step in the frozen phase-2 stage, 20 to 60% of the step
NATURAL_FREQUENCY      1.3482       rad/ns     the model's own update fit to the large step from 20% of it on
DAMPING                1.0150                  the same fit
PHASE_DELAY            0.7047       ns         phase generator driving the network's switches, CK2 to P2 at 50%
COMMON_MODE_ERROR      1.995e-3     V          operating point of the frozen phase-2 stage, outputs' mean less VOCM
NOISE_RMS              440.0e-6     V          .noise in phase 1 (charge left on the summing nodes) and phase 2 (outputs)
SEED                   1                       seed of the noise
=====================  ===========  =========  ===========================================================

The frozen stage is the one of the loop-gain testbench, with the bootstrapped ADC front end closed on the outputs. The steps are charge put into the summing nodes over 10 ps, so the loop stays whole and the summing nodes jump as they do when P2 closes. The natural frequency and damping come from the large step: the bench runs the model's own phase-2 update (10 ps steps, the integrator's error clipped at the measured slew rate) over a grid of both and keeps the pair that fits the step best from 20% of it on, before which the injected charge couples through Cf straight to the outputs. With the class-AB second stage the tail after slewing is slower than a small step shows (about 1 ns against 0.8 ns at tt), and that tail sets the settling time. The bench still fits a second-order step to the 20 mV step near plus full scale and prints it (small_natural_rad_per_ns, small_damping) for comparison. The phase-1 noise is weighed as output volts: the summing-node voltage over the feedback factor less the two bottom plates at the gain of two. The bench's 200 ohm input resistors are noiseless there, because they stand for the driver.

The bench
---------

``signoff sim signoff/umaveld.toml model --corner tt`` (or ``make model``) runs, one after another in ``$SIGNOFF_DIR``:

===============  =====================================================================  ==========
Run              What it simulates                                                      CPU at tt
===============  =====================================================================  ==========
smallsignal      open-loop ota, frozen phase-2 stage: operating point, AC, .noise       13.0 s
frozen           frozen stage: phase-1 .noise, then the large and the small step        13.3 s
phase            phase generator and network, one CK2 edge                              2.1 s
transistor       one stage with the bootstrapped ADC front end, 105 ns at 20 MS/s       31.7 s
model builds     Icarus and Verilator (one job)                                         about 9 s
model runs       the step in both simulators, 4096 samples of the tone in Verilator     about 7 s
===============  =====================================================================  ==========

The whole bench took 75.0 s of one core at tt (its ``cpu_s``), and 87 to 90 s in earlier runs on a busier machine. The transistor step has the clocks of the settling testbench (100 ps edges, 0.2 ns gaps, 20 MS/s). The ADC capacitor holds minus full scale from one ordinary phase 2, and the compared phase 2 steps to plus full scale and is held for 50 ns. The model's testbench (``model/umaveld_model_tb.sv``) runs the same clocks and the same step, but after six cycles, because the model's start-up hold needs four CK1 rising edges, where the transistor decks start phasegen's hold register full with an .ic, as the settling testbench does. Each settling time is measured by ``settle_step`` of ``tools/settling.py`` (0.1% of the final value, from the 50% point of the CK2 edge). ``model.settle_error_pct`` is the worse of the two simulators against the transistors. ``model.sndr_db`` comes from the samples that Verilator's model holds when CK2 falls, for a full-scale tone of 2047 cycles in 4096 samples (9.995 MHz), with every bin but DC and the tone's counted as noise and distortion.

Results
-------

From the model bench at tt in the CI run of commit d19306d, on the extracted ota with bias and scnet from their schematics and phasegen from the flow's netlist:

============================  ==========
Figure                        tt
============================  ==========
gain_db                       68.737
feedback_factor               0.41309
crossover_mhz                 105.73
phase_margin_deg              73.257
slew_v_per_ns                 0.18120
natural_rad_per_ns            1.34819
damping                       1.01500
fit_rms_pct                   0.1335
small_natural_rad_per_ns      1.49490
small_damping                 0.99723
phase_delay_ns                0.7047
cm_error_mv                   1.9948
drv_offset_mv                 0.0419
noise_phase1_uv               255.00
noise_phase2_uv               358.57
noise_uv                      440.00
settle_transistor_ns          8.9603
settle_icarus_ns              8.4561
settle_verilator_ns           8.4561
settle_error_pct              5.627
sndr_db                       58.127
============================  ==========

The model_settling row (at most 15%) is met at 5.6%. The whole bench took 108.9 s of one core (its ``cpu_s``). With the class-AB second stage the natural frequency and damping of the small-step fit (1.495 rad/ns, 0.997) put the model at 7.60 ns against the transistors' 8.96 ns, 15.2% apart, which missed the row (Design failures, the model's fit with the class-AB stage). The model_sndr stretch row (at least 62 dB) is missed at 58.1 dB, because the sampled noise is 440 uV rms against 354 mV rms of the full-scale tone. The phase-1 share (255 uV) is above the 200 uV that kT (Cs + Cf + Cp) / Cf^2 gives at the measured feedback factor, and we have not traced the difference.

Earlier runs, on the stage before its class-AB second stage: in the CI run of commit 8205bed the transistors settled in 7.90 ns and the model in 7.43 ns (5.9%), and in the CI run of commit 9c4b23a, with 0.45 pF on each output and I2 of 350 uA, in 11.42 and 10.53 ns (7.8%), with the natural frequency and damping from the small step. With the replica PMOS of bias at twice its width, on that earlier stage (8 fingers, 23.2 um, in a copy that is not committed), the same command at tt gave a slew rate of 0.127 V/ns against 0.145, and the transistors settled in 15.60 ns and the model in 15.73 ns. That fault was not run through the model bench on the class-AB stage.

Limits of the model
-------------------

The parameters hold for the load they were measured with, the bootstrapped ADC front end of 1 pF a side. The slew rate and the loop's poles move with the load, so a different sampler needs the bench run again with that load. The input is taken without the bandwidth of the input switches. The clocks are ideal edges at their 50% points.

The settling time is a sensitive figure. On the stage before its class-AB second stage the transistor step overshot by about 0.09% and decayed slowly, just inside the 0.1% band, and a fit over the whole small step (1.068 rad/ns, damping 0.868) put the model at 9.85 ns against the transistors' 7.88 ns in a Python run of the same equations. The class-AB stage settles without overshoot, and the model's form (two poles and a slew limit) fits its large step to 0.13% rms.
