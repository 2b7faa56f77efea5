tavsqrtfilter datasheet
=======================

tavsqrtfilter is a first-order current-mode low-pass filter for a photodiode channel. It takes the
photocurrent at ``iin``, sinks the filtered current at ``iout`` with unity gain, and sets its cutoff
from a 4 uA tuning current I0: about 0.92 MHz on the fast range and 0.23 MHz on the slow range.
Inside, the filter works in the square-root domain. The state is the voltage on a MIM capacitor, and a
square-law transistor MF turns it into the output current. Two translinear chains then feed the
capacitor with exactly the current that makes the input-to-output relation linear.

The geometric-mean core (gm_core) is drawn, and every transistor figure here simulates its
extracted netlist inside the schematic filter, in ngspice with the sky130 models. A Verilog-A model
with the same pins, fitted at each corner from block simulations, serves system simulations and
the records that are too long for transistors.

The design has no logic. Range and power-down are CMOS pins that drive switches through inverters,
with no state, clock or sequence, so there is no logic bench, no synthesis flow and no logic fault.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``iin``
     - current out of the filter
     - Photodiode cathode. The filter sources Iin through a PMOS diode, so ``iin`` sits at about
       0.55 V at 4 uA and tt, and 0.39 V at ss_cold and 1.71 V.
   * - ``iout``
     - current into the filter
     - Output. MF sinks Iout through a power-down switch. The next stage must hold ``iout`` above
       0.35 V; the benches load it with a PMOS diode.
   * - ``i0``
     - current into the filter
     - Tuning current, 4 uA. It sets the cutoff and the operating current of every cell.
   * - ``rng``
     - CMOS input
     - 0 selects the fast range (C), 1 the slow range (C plus a bank of three MIM units, 3.6 C).
   * - ``pd``
     - CMOS input
     - 1 opens a switch in every branch, the I0 branch included. The capacitor is not held: vcap
       discharges through the gates and junctions on it, so every wake-up starts from vcap near 0 V.
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V.

Operation
---------

MF gives Iout = (beta/2)(vcap - Vth)^2. When the capacitor current is
Ic = sqrt(I0 Iin^2/Iout) - sqrt(I0 Iout), the state equation becomes
C dIout/dt = sqrt(2 beta I0) (Iin - Iout), a linear first-order low-pass with
wc = sqrt(2 beta I0)/C. Each term of Ic is a divider-square-root-multiplier built from a
squarer/divider (SD) followed by a geometric-mean cell (GM), as in Farshidi and Kaiedi, "A New
Current-Mode Geometric-Mean Structure for SRD Filters", sections 2 and 3.3.

The GM core holds its triode/saturation pair M3, M4 at the drain voltages Vg2 - Vth and
Vg1 - Vth (section 3.1 of the same paper), so I3 + I4 = 2 sqrt(Ix Iy) whichever of Ix and Iy is
larger. A floating level shifter of three lvt devices at 1 uA each, in the ratio 1:4:4 (one long
device, then four and four unit fingers), makes each target. Its last follower has its source on the drain node and its drain on the gate of a PMOS
shunt, a flipped voltage follower, so the shunt supplies the drain current and a half-size copy of
the shunt gives the output. The squarer/divider is the same core in a loop that adjusts the current
into its own M2 diode until the core's half-sum equals the input.

Both chains see the same x currents (copies of Iout), and their z inputs pass through matched PMOS and
NMOS mirrors, so at DC the law errors of the two chains cancel and Iout = Iin to the matching of the
chains. The GM2 output reaches the capacitor through an NMOS mirror, which gives the sign of Ic.

An offset current of 2 uA, from the same 1 uA bias units as the shifters, is added to the input mirror
and taken back at the output pin. Every translinear current therefore stays at 2 uA or more, even with
no light, and a dark input gives a dark output with no dead zone.

The chains are not infinitely fast. The feedback chain (vcap to the copies of MF, round both
dividers and GM2, back to vcap) lags by about 58 ns at tt and 4 uA, and the forward chain (Iin
to GM1) by a similar amount. Inside the loop, the feedback lag would make the fast range second
order. A kit poly resistor of about 8.4 kohm in series with C gives vcap a lead of 47 ns, and the
copies of MF that feed the chains sit on vcap, so the loop is first order again. The lead is kept a
little short of the lag, because a full lead lifts the stopband near 10 MHz at ff_cold. MF itself reads
the capacitor plate below the resistor, so the output carries no lead and no high-frequency current
from the chains. The output is then a single pole, slightly delayed by the forward chain's lag. The
slow range's bank has its own resistor, scaled to its capacitance, so both ranges keep the same lead.

For a change of range, NMOS switches add the bank. While the fast range is selected, the
extra plate is held at a replica of vcap that takes one more leg of the Iout mirror, so the plate
follows vcap at every input and a change dumps little charge.

Specification figures
---------------------

Every row of the tavsqrtfilter specification, from the last whole sign-off run
(``signoff run signoff/tavsqrtfilter.toml``) at tt, ss_cold, ff_hot, ff_cold and ss_hot. The source column
says what was simulated: the schematic filter with gm_core extracted, or the model against it. The
margin is the distance of the worst figure from its limit, in the row's unit, and for the mismatch
rows that of the mean plus or minus three sigma. ``make table`` writes this table from signoff's
``spec/values.csv``.

.. results: generated by scripts/results_table.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst (where)
     - Margin
     - Status
     - Source
   * - function_tt
     - 0.9..1.1 A/A
     - 1.011
     - 1.011 (tt)
     - 0.08935 A/A
     - met
     - schematic, gm_core extracted
   * - function
     - 0.9..1.1 A/A
     - 1.011
     - 1.018 (ss_cold)
     - 0.08234 A/A
     - met
     - schematic, gm_core extracted
   * - cutoff_fast
     - 600..1400 kHz
     - 923.7
     - 660.3 (ss_hot)
     - 60.29 kHz
     - met
     - schematic, gm_core extracted
   * - cutoff_slow
     - 150..350 kHz
     - 234.7
     - 165 (ss_hot)
     - 15.01 kHz
     - met
     - schematic, gm_core extracted
   * - gain_tenth_fast
     - 0.9..1.1 A/A
     - 1.001
     - 1.008 (ss_cold)
     - 0.09183 A/A
     - met
     - schematic, gm_core extracted
   * - gain_tenth_slow
     - 0.9..1.1 A/A
     - 1.001
     - 1.008 (ss_cold)
     - 0.09196 A/A
     - met
     - schematic, gm_core extracted
   * - gain_tenth_fast_mismatch
     - 0.85..1.15 A/A
     - 1.001
     - 1.001 +- 0.1163 (30 samples)
     - 0.03262 A/A
     - met
     - schematic, gm_core extracted
   * - gain_tenth_slow_mismatch
     - 0.85..1.15 A/A
     - 1.001
     - 1.001 +- 0.09003 (30 samples)
     - 0.05914 A/A
     - met
     - schematic, gm_core extracted
   * - thd
     - <= -40 dB
     - -46.21
     - -43.81 (ff_hot)
     - 3.814 dB
     - met
     - schematic, gm_core extracted
   * - thd_stretch (stretch)
     - <= -46 dB
     - -40.21
     - -40.21 (tt)
     - -5.791 dB
     - missed
     - schematic, gm_core extracted
   * - wake_zero_fast
     - <= 5 us
     - 2.41
     - 2.854 (ss_cold)
     - 2.146 us
     - met
     - schematic, gm_core extracted
   * - wake_pd_fast
     - <= 5 us
     - 2.4
     - 2.83 (ss_cold)
     - 2.17 us
     - met
     - schematic, gm_core extracted
   * - wake_zero_slow
     - <= 20 us
     - 6.371
     - 8.052 (ss_hot)
     - 11.95 us
     - met
     - schematic, gm_core extracted
   * - wake_pd_slow
     - <= 20 us
     - 6.357
     - 8.043 (ss_hot)
     - 11.96 us
     - met
     - schematic, gm_core extracted
   * - idd_active
     - <= 400 uA
     - 171.3
     - 171.3 (tt)
     - 228.7 uA
     - met
     - schematic, gm_core extracted
   * - idd_powerdown
     - <= 500 nA
     - 0.9851
     - 161.3 (ff_hot)
     - 338.7 nA
     - met
     - schematic, gm_core extracted
   * - stability
     - >= 45 deg
     - 61.77
     - 57.57 (ff_cold)
     - 12.57 deg
     - met
     - schematic, gm_core extracted
   * - model_cutoff_fast
     - <= 5 %
     - 0.614
     - 1.096 (ff_cold)
     - 3.904 %
     - met
     - model against the schematic, gm_core extracted
   * - model_cutoff_slow
     - <= 5 %
     - 0.091
     - 0.835 (ss_hot)
     - 4.165 %
     - met
     - model against the schematic, gm_core extracted

Run: signoff run signoff/tavsqrtfilter.toml, 2026-12-25

.. end of results

The stretch row ``thd_stretch`` (-46 dB at 6.4 uA p-p) is printed and gates nothing. It reads
-40.2 dB at tt, because the chain's law error and the input pole grow with the modulation depth.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Run
   * - Supply current, fast range, 4 uA input
     - 171 uA at tt
     - ``signoff run``
   * - Capacitance on vcap, fast range
     - 6.1 pF at tt, of which the MIM is 5.5 pF
     - ``signoff sim ... first_order --corner tt``
   * - Magnitude above a single pole of the same cutoff, fc to 10 fc, fast range
     - 0.05 dB at worst (ff_cold); none at the other corners
     - ``signoff sim ... first_order``
   * - Phase at the -3 dB point, fast range
     - -71.1 deg at tt, -67.3 to -75.5 deg over the five corners (the forward chain's delay)
     - ``signoff sim ... first_order``
   * - Feedback chain lag at 0, 4 and 6 uA
     - 118.8, 57.7 and 54.3 ns at tt; 48.9 (ff_cold) to 68.9 ns (ss_hot) at 4 uA
     - ``signoff sim ... first_order``
   * - Cutoff against sqrt(2 beta I0)/(2 pi C)
     - 0.80 to 1.05 over the five corners
     - ``signoff sim ... first_order``
   * - Step 2 to 6 uA, fast range
     - no overshoot, and no part of it ahead of a single pole at the same cutoff
     - ``signoff sim ... first_order`` (``doc/step_tt.png``)
   * - Output while waking up, 4 uA input, both ranges
     - rises with no overshoot, least -0.011 uA, at the five corners
     - ``signoff sim ... wake_fast``, ``wake_slow`` (``doc/wake_tt.png``)
   * - Static gain from 2 to 6 uA DC
     - 1.016 to 1.021 at ss_cold
     - ``signoff sim ... review_headroom --corner ss_cold --schematic``
   * - Settling after a range change, 2 to 6 uA DC
     - within 0.83 us, with a glitch of 0.25 uA at most
     - ``signoff sim ... review_rng_toggle --corner tt``
   * - Least saturation margin, ss_cold, 1.71 V, 2 to 6 uA
     - 52 mV
     - ``signoff sim ... review_headroom --corner ss_cold --schematic``

The Bode plot shows both ranges at tt, and the step and wake-up are on the fast range. All three
come from ``make sim`` with gm_core extracted.
The power-down trace of the wake-up plot starts with a spike at 0 us. That is the bench starting
from every node at 0 V with the supply already up, before power-down has taken hold, and the wake
figures of that instance are taken from the release at 2 us.

.. image:: bode_tt.png

.. image:: step_tt.png

.. image:: wake_tt.png

THD against input amplitude and cutoff against I0 are records from the model fitted at tt, with
transistor points beside them (``make record-thd`` and ``make record-tuning``, tables in
``doc/records/``). The model's THD stays under the -40 dB limit up to about 6.7 uA p-p on a 4 uA input.

The cutoff follows I0 more slowly than the sqrt(I0) law. The chains' lag and the lead resistor do not
scale with I0, and the chains' small-signal slope falls as their currents rise (1.05 at 2 uA to 0.92
at 8 uA at tt), so the fast range is compressed most. The table gives the I0 range over which each
cutoff stays within 10 % of sqrt(I0) drawn through its own value at 4 uA, with the input DC equal to
I0 (``make record-tuning``, model and transistors at tt).

.. list-table::
   :header-rows: 1

   * - Range
     - Within 10 % of sqrt(I0)
     - Model, first points outside
     - Transistors at 2 and 8 uA
   * - fast
     - 2.8 to 5.7 uA
     - +14.0 % at 2 uA, -15.9 % at 8 uA
     - +13.4 %, -16.3 %
   * - slow
     - 1 to 8 uA
     - -10.9 % at 11.3 uA
     - +1.7 %, -7.8 %

Below 1 uA nothing was simulated.

.. image:: thd_amplitude.png

.. image:: tuning.png

Noise
-----

The noise figures are for a 4 uA DC input with I0 = 4 uA, from ngspice's .noise analysis of the
filter with gm_core extracted. The output current is sunk into a noiseless 1 kohm held at the load's
voltage, and the input-referred density is that output noise divided by the filter's gain. It can be
compared directly with the shot noise of the 4 uA photocurrent itself, 1.13 pA/rtHz. The output noise
is integrated from 100 Hz up to the range's own cutoff fc and up to 10 fc, both measured in the same
deck, and the dynamic range compares a 4 uA p-p sine (1.414 uA rms) with the noise to 10 fc. Run:
``signoff sim signoff/tavsqrtfilter.toml noise --corner tt,ss_cold`` (``make noise``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fast
     - tt, slow
     - ss_cold, fast
     - ss_cold, slow
   * - Cutoff fc
     - 924 kHz
     - 235 kHz
     - 822 kHz
     - 215 kHz
   * - Input-referred density at 1 kHz
     - 28.1 pA/rtHz
     - 28.1 pA/rtHz
     - 30.4 pA/rtHz
     - 30.4 pA/rtHz
   * - Input-referred density at 100 kHz
     - 6.48 pA/rtHz
     - 6.52 pA/rtHz
     - 6.77 pA/rtHz
     - 6.82 pA/rtHz
   * - Output noise, 100 Hz to fc
     - 5.64 nA rms
     - 3.51 nA rms
     - 5.66 nA rms
     - 3.64 nA rms
   * - Output noise, 100 Hz to 10 fc
     - 8.56 nA rms
     - 4.76 nA rms
     - 8.33 nA rms
     - 4.80 nA rms
   * - Dynamic range, 4 uA p-p against the noise to 10 fc
     - 44.4 dB
     - 49.5 dB
     - 44.6 dB
     - 49.4 dB

In band, the noise is the current noise that reaches vcap from the devices in the loop. At 100 kHz
and tt, the four gm_core instances carry 51 % of it, the integrator's three mirrors (input, second z
input and the negative half of Ic) 37 %, and MF with its copies, the bias and the offset the rest.
Above fc the noise of MF and of the offset's return unit reaches the pin without the loop's
filtering, so MF is the largest single share of the noise to 10 fc (17 %). The design budget of
4 pA/rtHz at 100 kHz is not met, and ``signoff/pending`` lists it.

Layout of gm_core
-----------------

``layout/gm_core.py`` draws gm_core in 106 x 56 um (5934 um2, ``signoff run signoff/gm_core.toml``). The quad is a 2 x 2 common centroid
with M1, M3 and M2, M4 on the diagonals. The two level shifters are mirror images about the quad's axis,
each device group in its own p-well, all in one deep n-well. Each isolator's copy unit sits between
the two units of its shunt, and the two 7 x 7 um Miller capacitors sit over the PMOS row. The cell passes Magic DRC,
KLayout DRC and netgen LVS, and the filter simulates its capacitance-only extraction. Magic extracts
no p-well junction, so each instance of gm_core has a ``gm_core_load`` beside it with the junctions
of the drawn wells.

.. image:: gm_core_layout.png

Behavioural model
-----------------

``model/tavsqrtfilter.va`` is compiled with OpenVAF and loaded by ngspice as an OSDI device. It
has the pins of the transistor cell and follows its equations. The chains charge vcap, which carries
Cpar and, through Rlead, the capacitor plate with C (and Rbank with the bank on the slow range). MF
reads the plate and gives the output, Iout = (beta/2)(Vplate - Vth)^2 - Ioff. Its copies read vcap,
Icopy = (beta/2)(vcap - Vth)^2, and feed both chains. The input chain gives
sqrt(I0 Ix)(Iz/Ix)^k with Iz = Iin + Ioff and Ix = Icopy, with the divider's output held under its
ceiling qmax, and the feedback chain gives sqrt(I0 Icopy). So the lead zero acts in the loop and
not at the output, as in the transistors. Each chain carries its residual lag as a second-order
section whose corner moves with (I0 Icopy)^lag_exp. The exponent k is the chains' small-signal
slope. Their DC scale is exactly 1 by construction, so k only sets the loop gain, and the DC gain is
unity whatever k is. Below threshold the square law turns into an exponential with the slope factor
nslope. Power-down turns every current off and discharges vcap, and the range pin switches the bank
in through a series resistance.

The bench ``model`` fits the model at each corner and checks it. It simulates the integrator block
for MF's I-V, the input diode and the vcap network, the first divider with its z input sunk through
the integrator's input mirror, and the filter built from its blocks with vcap held for ac at
I0 = Iin = 2, 4 and 8 uA. gm_core is extracted in all of them. Beta and Vth come from the square law
between 2.5 and 12 uA, nslope from the slope of log(I) between 4 and 40 nA, and qmax is the largest
divider output while z is swept to 10 I0, where the input mirror runs out of headroom. The chains'
slope and lags come from the open loop. The fitted model then runs the ac bench's deck next to the
transistor filter at the same corner, and the cutoffs are compared on both ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast cutoff, model / transistors
     - Error
     - Slow cutoff, model / transistors
     - Error
     - Beta
     - Lag, input / feedback path
   * - tt
     - 701.4 / 703.4 kHz
     - 0.29 %
     - 207.7 / 207.4 kHz
     - 0.17 %
     - 180.1 uA/V2
     - 43.0 / 52.9 ns
   * - ss_cold
     - 634.1 / 635.8 kHz
     - 0.28 %
     - 193.6 / 193.4 kHz
     - 0.11 %
     - 232.9 uA/V2
     - 43.0 / 52.2 ns
   * - ff_hot
     - 751.7 / 755.9 kHz
     - 0.54 %
     - 214.4 / 214.0 kHz
     - 0.17 %
     - 135.9 uA/V2
     - 43.5 / 54.2 ns
   * - ff_cold
     - 957.9 / 962.9 kHz
     - 0.51 %
     - 286.8 / 286.4 kHz
     - 0.12 %
     - 240.6 uA/V2
     - 35.7 / 44.8 ns
   * - ss_hot
     - 508.0 / 509.6 kHz
     - 0.30 %
     - 148.0 / 147.8 kHz
     - 0.13 %
     - 131.0 uA/V2
     - 52.2 / 63.0 ns

Figures from ``signoff sim signoff/tavsqrtfilter.toml model --corner CORNER``, gm_core extracted.
The lags are the group delays 1/(Q w0) of the fitted sections at 4 uA. The feedback path's 52.9 ns at
tt agrees with the 54.9 ns that ``first_order`` measures from vcap round the chains at 4 uA
(``signoff sim signoff/tavsqrtfilter.toml first_order --corner tt``). The fitted parameters are below.

.. model parameters: generated by scripts/model_table.py

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ss_hot
   * - ``beta``
     - MF beta
     - uA/V2
     - 180.5
     - 233.8
     - 136.1
     - 241
     - 131.5
   * - ``vth``
     - MF threshold
     - mV
     - 417.5
     - 474.9
     - 350.1
     - 436.8
     - 387.9
   * - ``nslope``
     - MF weak-inversion slope factor
     -
     - 1.393
     - 1.479
     - 1.334
     - 1.474
     - 1.337
   * - ``kslope``
     - chain slope exponent
     -
     - 1.029
     - 0.9465
     - 1.081
     - 1.091
     - 0.9747
   * - ``k_exp``
     - its exponent on I0 Iout
     -
     - -0.03723
     - -0.1793
     - -0.03391
     - -0.02333
     - -0.1614
   * - ``ioff_ratio``
     - offset current over I0
     -
     - 0.4843
     - 0.4914
     - 0.4782
     - 0.4886
     - 0.0001155
   * - ``qmax``
     - divider ceiling
     - uA
     - 52.05
     - 39.29
     - 63.48
     - 66.8
     - 41.51
   * - ``f0_ff``
     - input-path lag, corner
     - MHz
     - 5.605
     - 5.686
     - 5.303
     - 6.518
     - 4.679
   * - ``q_ff``
     - input-path lag, Q
     -
     - 0.634
     - 0.6094
     - 0.6703
     - 0.664
     - 0.6199
   * - ``f0_fb``
     - feedback-path lag, corner
     - MHz
     - 4.28
     - 4.346
     - 4.07
     - 4.945
     - 5.54
   * - ``q_fb``
     - feedback-path lag, Q
     -
     - 0.6728
     - 0.6571
     - 0.6983
     - 0.6979
     - 0.5139
   * - ``lag_exp``
     - lag corner exponent on I0 Iout
     -
     - 0.3084
     - 0.2744
     - 0.3041
     - 0.3027
     - 0.2695
   * - ``cint``
     - integrating capacitor
     - pF
     - 5.664
     - 6.325
     - 5.041
     - 5.041
     - 6.231
   * - ``rlead``
     - lead resistor
     - kohm
     - 9.309
     - 10.02
     - 8.463
     - 8.082
     - 10.55
   * - ``cpar``
     - other capacitance on vcap
     - pF
     - 0.583
     - 0.5938
     - 0.57
     - 0.5864
     - 0.2886
   * - ``cbank``
     - slow-range bank
     - pF
     - 19.54
     - 21.87
     - 17.34
     - 17.34
     - 21.87
   * - ``rbank``
     - bank resistor and switch
     - kohm
     - 2.589
     - 2.952
     - 2.296
     - 2.123
     - 2.846
   * - ``betain``
     - input diode beta
     - uA/V2
     - 130.8
     - 151
     - 109.5
     - 161.7
     - 103.5
   * - ``vthin``
     - input diode threshold
     - mV
     - 1006
     - 1092
     - 892
     - 1074
     - 910.7
   * - ``cin``
     - input node capacitance
     - pF
     - 0.2019
     - 0.2031
     - 0.1987
     - 0.2068
     - 0.1965
   * - ``beta0``
     - I0 diode beta
     - uA/V2
     - 220.1
     - 119.9
     - 192.5
     - 302.8
     - 138.2
   * - ``vth0``
     - I0 diode threshold
     - mV
     - 523.7
     - 512.4
     - 466.3
     - 548.6
     - 478.2
   * - ``idd_ratio``
     - supply current over I0
     -
     - 41.84
     - 41.48
     - 42.3
     - 41.65
     - 52.47

Run: signoff run signoff/tavsqrtfilter.toml, 2026-12-25

.. end of model parameters

To use the model, compile it once (``openvaf model/tavsqrtfilter.va`` gives
``tavsqrtfilter.osdi``) and take the ``.model`` card of the corner from ``model_params.spice`` in the
model bench's run folder. Then three lines do it, the first in ``.spiceinit`` (or as ``pre_osdi`` in
the deck's ``.control`` block) and the other two in the deck::

    osdi tavsqrtfilter.osdi
    .model tsf tavsqrtfilter beta=180.1u vth=0.4174 kslope=0.9906 f0_ff=5.309meg f0_fb=4.323meg ...
    nfilter iin iout i0 rng pd vdd vss tsf

The values shown are the tt fit in the table above. Parameters left out take the defaults in the
Verilog-A source, which are near tt.

The model's distortion comes only from the chain slope exponent k and its level dependence, both
fitted from small-signal runs, so its THD is an estimate. At 4 uA p-p, 100 kHz and tt it reads
-48.0 dB against -46.2 dB from the transistors, and at 6.4 uA p-p -41.0 dB against -40.2 dB
(``make record-thd``), so it is optimistic by 0.8 to 1.8 dB. Its cutoff at tt is within 0.6 % of
the transistors' on the fast range and 1.3 % on the slow range at I0 = 2, 4 and 8 uA (``make
record-tuning``). The level laws are fitted from 2 to 8 uA with the input equal to I0. At ss_cold
the chains' slope drops from 0.93 at 4 uA to 0.58 at 8 uA (0.63 at ss_hot), and a single power law
fits those corners poorly away from 4 uA. Both inputs of the second chain take the feedback path's
lag, although the transistors bring its z through its own diode at ``iz2``. The fitted section
stands for the sum. The model has no mismatch, noise or divider slewing, and its wake-up has not
been compared with the transistors'. It has no wake-up flag either: its output follows vcap from
the first instant.

Open items
----------

Several design budgets that are tighter than the specification's limits are not met, and
``signoff/pending`` lists each with its figure: the feedback lag (57.7 ns against 40 ns), THD at the
fast corners (-43.8 dB against -46 dB), the noise (6.48 pA/rtHz against 4), the fast wake (2.85 us
at ss_cold against 2.5 us), the output's small excursion above the input on deep modulation and the
single-cell GM law. Every row of the specification is met. The gain mismatch over 60 samples at tt
is sigma 3.42 and 3.25 % with gm_core extracted and 3.31 and 2.78 % on the schematic
(``signoff sim signoff/tavsqrtfilter.toml ac --corner tt --samples 60``, with and without
``--schematic``). The corner crossings were not rerun on this circuit.
