tavsqrtfilter datasheet
=======================

tavsqrtfilter is a first-order current-mode low-pass filter for a photodiode channel. It takes the
photocurrent at ``iin``, sinks the filtered current at ``iout`` with unity gain, and sets its cutoff
from a 4 uA tuning current I0: about 0.94 MHz on the fast range and 0.23 MHz on the slow range.
Inside, the filter works in the square-root domain. The state is the voltage on a MIM capacitor, and a
square-law transistor MF turns it into the output current. Two translinear chains then feed the
capacitor with exactly the current that makes the input-to-output relation linear.

The geometric-mean core (gm_core) is drawn, and every transistor figure here simulates its
extracted netlist inside the schematic filter, in ngspice with the sky130 models. A Verilog-A model
with the same pins, fitted at each corner from block simulations, serves system simulations and
the records that are too long for transistors.

The design has no synthesised logic. Range and power-down are CMOS pins that drive switches through
inverters. The one piece of state is the wake flag, a transistor-level latch: power-down clears it,
and it sets once MF's copy shows that the loop has come up, which closes the output switch and turns
the offset return on. There is no clock, so there is no logic bench, no synthesis flow and no logic
fault, and the flag is checked by the wake benches.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``iin``
     - current out of the filter
     - Photodiode cathode. The filter sources Iin through a PMOS diode that also carries the
       offset and the dark pedestal, so ``iin`` sits at about 0.56 V at 4 uA and tt, and 0.40 V at
       ss_cold and 1.71 V.
   * - ``iout``
     - current into the filter
     - Output. MF sinks Iout through a power-down switch. The next stage must hold ``iout`` above
       0.35 V and well below vdd, where the offset return keeps its headroom. With ``iout`` at vdd
       the output gains the 2 uA offset. The figures assume the benches' load, a PMOS diode of
       W/L 14/2 um on vdd.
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

The GM core holds its triode/saturation pair M3, M4 at the drain voltages Vg2 - Vth and Vg1 - Vth
(section 3.1 of the same paper), so I3 + I4 = 2 sqrt(Ix Iy) whichever of Ix and Iy is larger. A
floating level shifter of three lvt devices at 1 uA each, in the ratio 1:4:4 (one long device, then
four and four unit fingers), makes each target. Its last follower has its source on the drain node
and its drain on the gate of a PMOS shunt, a flipped voltage follower, so the shunt supplies the
drain current and a half-size copy of the shunt gives the output. A 0.1 pF Miller capacitor from the
drain node to the shunt's gate, with a triode NMOS of 55 to 170 kohm in series, compensates this
loop. Inside the squarer/divider the divider's own loop passes through the x-side follower and
raises that loop's gain, so the divider adds 0.29 pF to its Miller capacitor through the core's
``m4`` port. The squarer/divider is the same core in a loop that adjusts the current into its own M2
diode until the core's half-sum equals the input.

Both chains see the same x currents (copies of Iout), and their z inputs pass through matched PMOS and
NMOS mirrors, so at DC the law errors of the two chains cancel and Iout = Iin to the matching of the
chains. The GM2 output reaches the capacitor through an NMOS mirror, which gives the sign of Ic.

An offset current of 2 uA (two 1 uA nb units) is sunk at ``iin``, so the input diode carries
Iin + 2 uA, and two pb units take it back at the output pin. The input diode and every translinear
current therefore stay at 2 uA or more with no light, and the input pole (about 8 MHz on the
photodiode's 1 pF, with the input mirrors at W/L 5) no longer follows the light down. The sink
takes about 0.48 uA more than the return gives back. That is the dark pedestal: with no light the
output carries about 0.45 uA (415 to 498 nA over the corners), so a part whose chains read a few
percent low still sinks a positive current and loses no low light at the one-way pin. A system
subtracts it as a dark level, as it would the photodiode's own dark current.

The chains' lag grows as the light falls (96 ns in the dark against 57 ns at 4 uA, tt), and a longer
lag lifts the cutoff. Both x inputs carry a standing 0.38 uA beside the copies of Iout. That lowers
the loop gain by sqrt(Imf/(Imf + 0.38 uA)), most in the dark, and holds the cutoff within 9 % of its
4 uA value from 0.2 to 6 uA at tt (14.7 % at ss_cold). It leaves the static gain alone, since x enters
both chains alike.

The chains are not infinitely fast. The feedback chain (vcap to the copies of MF, round both
dividers and GM2, back to vcap) lags by about 57 ns at tt and 4 uA (``first_order``), and the forward chain (Iin
to GM1) by a similar amount. Inside the loop, the feedback lag would make the fast range second
order. A kit poly resistor of about 7.3 kohm in series with C (5.5 pF) gives vcap a lead of 40 ns, and the
copies of MF that feed the chains sit on vcap, so the loop is first order again. The lead is kept
short of the lag, because more lead lifts the stopband at 6 to 9 MHz at ff_cold (0.13 dB above a
single pole with 7.3 kohm, 0.74 dB with 8.2 kohm). MF itself reads
the capacitor plate below the resistor, so the output carries no lead and no high-frequency current
from the chains. The output is then a single pole, slightly delayed by the forward chain's lag. The
slow range's bank has its own resistor, scaled to its capacitance, so both ranges keep the same lead.

After power-down or a dead supply, the output switch stays open and the offset return off until
the wake flag sets. The flag compares a quarter-size copy of MF on vcap with 0.026 of the current in
the input mirror (its ``zref`` port) plus about 0.05 uA, so in the dark it trips near 0.6 to 0.7 of
the final copy current, 150 to 180 nA of copy current before its final value (``wake_dark``). It then
holds until the next power-down. While the flag is clear, 2 uA floors keep the x diode and both
divider sums off their rails.

A wake window in the bias sets every flag if its comparator has not. Its node ``tw`` is precharged to
vdd while powered down and follows vdd up from a dead supply through a 2.3 pF capacitor. Once nb is
up, a 0.05 uA sink runs it down, and when it has fallen about 0.6 V a PMOS in each flag sets the
comparator node and takes pb as up. The window lasts 17.3 to 30.0 us over the corners
(``wake_window``), which is more than twice the latest flag on either top (6.8 us, the section's slow
range at ss_hot), so it moves no wake. At an operating point the window has long ended, so every
flag is set and the solver meets no latch. No nodeset is needed, and a chip-level operating point
finds the filter awake.

The integrator cell is ready for a second top. C, the bank and both lead resistors are subcircuit
parameters (``c_side``, ``lead_len``, ``bank_side``, ``bank_lead_len``, the MIM sides and poly
lengths in um), and a copy of MF on the capacitor plate (``cpl``) feeds a next stage with no lead.
The first-order top ties ``cpl`` to ground, where it carries no current, and ties the flag's
``zref`` to its own input mirror.

For a change of range, NMOS switches add the bank. While the fast range is selected, the
extra plate is held at a replica of vcap that takes one more leg of the Iout mirror, so the plate
follows vcap at every input and a change dumps little charge.

Specification figures
---------------------

Every row of the tavsqrtfilter specification, from the last whole sign-off run
(``signoff run signoff/tavsqrtfilter.toml``) at tt, ss_cold, ff_hot, ff_cold and ss_hot. The source column
says what was simulated: the schematic filter with gm_core extracted, or the model against it. The
margin is the distance of the worst figure from its limit, in the row's unit, and for the mismatch
rows that of the mean plus or minus three sigma. The cutoff and gain rows are measured at 4 uA DC.
``make table`` writes this table from signoff's ``spec/values.csv``.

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
     - 1.073
     - 1.073 (tt)
     - 0.02742 A/A
     - met
     - schematic, gm_core extracted
   * - function
     - 0.9..1.1 A/A
     - 1.073
     - 1.079 (ff_hot)
     - 0.02113 A/A
     - met
     - schematic, gm_core extracted
   * - cutoff_fast
     - 600..1400 kHz
     - 935.8
     - 646.2 (ss_hot)
     - 46.24 kHz
     - met
     - schematic, gm_core extracted
   * - cutoff_slow
     - 150..350 kHz
     - 233
     - 159.3 (ss_hot)
     - 9.323 kHz
     - met
     - schematic, gm_core extracted
   * - gain_tenth_fast
     - 0.9..1.1 A/A
     - 0.9928
     - 0.9918 (ss_hot)
     - 0.09183 A/A
     - met
     - schematic, gm_core extracted
   * - gain_tenth_slow
     - 0.9..1.1 A/A
     - 0.9928
     - 0.9918 (ss_hot)
     - 0.09181 A/A
     - met
     - schematic, gm_core extracted
   * - gain_tenth_fast_mismatch
     - 0.85..1.15 A/A
     - 0.9847
     - 0.9847 +- 0.08956 (30 samples)
     - 0.04515 A/A
     - met
     - schematic, gm_core extracted
   * - gain_tenth_slow_mismatch
     - 0.85..1.15 A/A
     - 0.9938
     - 0.9938 +- 0.09655 (30 samples)
     - 0.04728 A/A
     - met
     - schematic, gm_core extracted
   * - thd
     - <= -40 dB
     - -50.06
     - -47.87 (ff_hot)
     - 7.865 dB
     - met
     - schematic, gm_core extracted
   * - thd_stretch (stretch)
     - <= -46 dB
     - -45.8
     - -45.8 (tt)
     - -0.2037 dB
     - missed
     - schematic, gm_core extracted
   * - wake_zero_fast
     - <= 5 us
     - 2.34
     - 2.808 (ss_hot)
     - 2.192 us
     - met
     - schematic, gm_core extracted
   * - wake_pd_fast
     - <= 5 us
     - 2.324
     - 2.803 (ss_hot)
     - 2.197 us
     - met
     - schematic, gm_core extracted
   * - wake_zero_slow
     - <= 20 us
     - 6.248
     - 7.987 (ss_hot)
     - 12.01 us
     - met
     - schematic, gm_core extracted
   * - wake_pd_slow
     - <= 20 us
     - 6.235
     - 7.98 (ss_hot)
     - 12.02 us
     - met
     - schematic, gm_core extracted
   * - idd_active
     - <= 400 uA
     - 187.4
     - 187.4 (tt)
     - 212.6 uA
     - met
     - schematic, gm_core extracted
   * - idd_powerdown
     - <= 500 nA
     - 0.9986
     - 161.4 (ff_hot)
     - 338.6 nA
     - met
     - schematic, gm_core extracted
   * - stability
     - >= 45 deg
     - 57.54
     - 55 (ff_cold)
     - 10 deg
     - met
     - schematic, gm_core extracted
   * - model_cutoff_fast
     - <= 5 %
     - 1.674
     - 2.424 (ff_hot)
     - 2.576 %
     - met
     - model against the schematic, gm_core extracted
   * - model_cutoff_slow
     - <= 5 %
     - 0.71
     - 1.362 (ff_cold)
     - 3.638 %
     - met
     - model against the schematic, gm_core extracted

Run: signoff run signoff/tavsqrtfilter.toml, 2026-12-26

.. end of results

The stretch row ``thd_stretch`` (-46 dB at 6.4 uA p-p) is printed and gates nothing. It reads
-45.80 dB at tt, 0.20 dB short: HD2 dominates, from the chains' law error and lag at the signal's
low end and from the input pole. The function rows read the static gain at 6 uA, which carries the
dark pedestal of about 0.45 uA (about 7 % of 6 uA).

The stability row takes the least margin over the two divider loops, opened at the core's y port on
the drawn gm_core, and the eight isolator loops of the four cores, each broken at its shifter's
output with a test voltage and then a test current on a schematic replica beside each core
(``stab``). It is measured at 4 uA and again with no light. The least, 55.0 deg, is the first
divider loop in the dark at ff_cold, and the isolator loops read 55.7 deg and more. A 20 nA step
into the first divider's d4 on the drawn core shows the ringing that the schematic replicas cannot:
the slope's second swing is 0.21 to 0.26 of its first at the five corners (``ring``, own row
``ringing_budget``).

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Run
   * - Supply current, fast range, 4 uA input
     - 187 uA at tt
     - ``signoff run``
   * - Capacitance on vcap, fast range
     - 6.2 pF at tt, of which the MIM is 5.5 pF
     - ``signoff sim ... first_order --corner tt``
   * - Magnitude above a single pole of the same cutoff, fc to 10 fc, fast range
     - 0.13 dB at worst (ff_cold, at 6 to 9 MHz); none at the other corners
     - ``signoff sim ... first_order``
   * - Phase at the -3 dB point, fast range
     - -68.7 deg at tt, -64.5 to -73.7 deg over the five corners (the forward chain's delay)
     - ``signoff sim ... first_order``
   * - Feedback chain lag at 0, 4 and 6 uA
     - 97.3, 58.0 and 55.4 ns at tt; 49.3 (ff_cold) to 68.9 ns (ss_hot) at 4 uA
     - ``signoff sim ... first_order``
   * - Cutoff against sqrt(2 beta I0)/(2 pi C)
     - 0.81 to 1.09 over the five corners
     - ``signoff sim ... first_order``
   * - Step 2 to 6 uA, fast range
     - no overshoot, and no part of it ahead of a single pole at the same cutoff
     - ``signoff sim ... first_order`` (``doc/step_tt.png``)
   * - Output while waking up, 4 uA input, both ranges
     - rises with no overshoot at the five corners but ff_cold, where the fast range peaks 6 %
       above its final value; least -0.11 uA (ss_hot, slow range)
     - ``signoff sim ... wake_fast``, ``wake_slow`` (``doc/wake_tt.png``)
   * - Static transfer from 2 to 6 uA DC
     - slope 1.000 on a pedestal of 0.41 uA at ss_cold
     - ``signoff sim ... review_headroom --corner ss_cold --schematic``
   * - Dark output, Iin = 0, after a wake-up
     - 455 nA at tt, 415 (ss_cold) to 498 nA (ff_hot) over the five corners; over 30 samples at tt
       404 nA mean, 145 nA sigma, -31 to 839 nA at mean -+ 3 sigma (the least sample 52 nA)
     - ``make input`` (``dark``)
   * - Output at Iin = 0.1 uA
     - 554 nA at tt, 514 to 596 nA over the five corners
     - ``make input`` (``dark``)
   * - Settling after a range change, 2 to 6 uA DC
     - within 1.92 us, with a glitch of 0.29 uA at most
     - ``signoff sim ... review_rng_toggle --corner tt``
   * - Wake from dark, power-down released with Iin = 0
     - flag set 2.23 us after release at tt (1.91 to 2.67 us), then a 4 uA light step settles in
       0.82 us (0.60 to 1.13 us); least output -0.19 uA (ss_hot)
     - ``signoff sim ... wake_dark``
   * - Group delay of the output at fc/10 and at fc
     - fast range 238 and 158 ns at tt (178 to 327 and 122 to 210 ns over the five corners); slow
       range 753 and 420 ns at tt (545 to 1075 and 310 to 587 ns). A single pole at the same cutoff
       gives 169 and 85 ns (fast, tt); the rest is the forward chain's delay
     - ``signoff sim ... ac``
   * - Least saturation margin, ss_cold, 1.71 V, 2 to 6 uA
     - 31 mV (ML3 of the x-side shifters in both dividers, at 6 uA)
     - ``signoff sim ... review_headroom --corner ss_cold --schematic``

The Bode plot shows both ranges at tt, and the step and wake-up are on the fast range. All three
come from ``make sim`` with gm_core extracted.
Each trace of the wake-up plot starts where its instance starts: the zero-state instance at the
supply ramp, and the power-down instance at its release at 2 us. Before the release that instance
is the bench's own start-up with every node at 0 V, which is no wake-up and is not drawn. The step
in each trace near 1.8 us after its start is the output switch closing once the wake flag sets.

.. image:: bode_tt.png

.. image:: step_tt.png

.. image:: wake_tt.png

With the photodiode's 1 pF on ``iin``, the cutoff stays in its window down to 0.2 uA at the corners
that the table gives. With no light at ff_cold, the fast range's cutoff lies just above the 1400 kHz
limit. The table gives the fast-range -3 dB point at each DC input and the small-signal gain at 1 kHz with no
light (``make input``, ``low_light``, gm_core extracted). Each operating point starts the wake flag in
its awake state by a nodeset, as after a wake-up.

.. list-table::
   :header-rows: 1

   * - DC input
     - 0.2 uA
     - 0.5 uA
     - 1 uA
     - 2 uA
     - 4 uA
     - 6 uA
     - Gain in the dark
   * - tt
     - 1014 kHz
     - 984 kHz
     - 950 kHz
     - 924 kHz
     - 936 kHz
     - 950 kHz
     - 0.986
   * - ss_cold
     - 943 kHz
     - 919 kHz
     - 885 kHz
     - 844 kHz
     - 822 kHz
     - 819 kHz
     - 0.985
   * - ff_hot
     - 1123 kHz
     - 1077 kHz
     - 1031 kHz
     - 1005 kHz
     - 1028 kHz
     - 1045 kHz
     - 0.987

THD against input amplitude and cutoff against I0 are records from the model fitted at tt, with
transistor points beside them (``make record-thd`` and ``make record-tuning``, tables in
``doc/records/``). The model's THD stays under the -40 dB limit over the whole record, up to 7.6 uA p-p
on a 4 uA input (-46.1 dB).

The cutoff follows I0 more slowly than the sqrt(I0) law. The chains' lag and the lead resistor do not
scale with I0, and the chains' small-signal slope falls as their currents rise (1.09 at 2 uA to 1.01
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
     - +11.3 % at 2 uA, -14.2 % at 8 uA
     - +14.4 %, -13.8 %
   * - slow
     - 1 to 11.3 uA
     - -13.8 % at 16 uA
     - +2.2 %, -4.9 %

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
``signoff sim signoff/budgets.toml noise --corner tt,ss_cold`` (``make noise``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fast
     - tt, slow
     - ss_cold, fast
     - ss_cold, slow
   * - Cutoff fc
     - 933 kHz
     - 233 kHz
     - 820 kHz
     - 211 kHz
   * - Input-referred density at 1 kHz
     - 31.3 pA/rtHz
     - 31.3 pA/rtHz
     - 34.2 pA/rtHz
     - 34.2 pA/rtHz
   * - Input-referred density at 100 kHz
     - 7.10 pA/rtHz
     - 7.15 pA/rtHz
     - 7.51 pA/rtHz
     - 7.56 pA/rtHz
   * - Output noise, 100 Hz to fc
     - 6.11 nA rms
     - 3.84 nA rms
     - 6.18 nA rms
     - 4.00 nA rms
   * - Output noise, 100 Hz to 10 fc
     - 9.05 nA rms
     - 5.15 nA rms
     - 8.88 nA rms
     - 5.23 nA rms
   * - Dynamic range, 4 uA p-p against the noise to 10 fc
     - 43.9 dB
     - 48.8 dB
     - 44.1 dB
     - 48.6 dB

In band, the noise is the current noise that reaches vcap from the devices in the loop. At 100 kHz
and tt, the four gm_core instances carry 48 % of it, the integrator's three mirrors (input, second z
input and the negative half of Ic) 37 %, and MF with its copies, the bias and the offset the rest.
The input and second z mirrors carry the offset and the pedestal as well as the signal, which added
about 0.6 pA/rtHz against the circuit with the offset behind the input mirror.
Above fc the noise of MF and of the offset's return unit reaches the pin without the loop's
filtering, so MF is the largest single share of the noise to 10 fc (16 %). The design budget of
4 pA/rtHz at 100 kHz is not met, and ``signoff/pending`` lists it.

Layout of gm_core
-----------------

``layout/gm_core.py`` draws gm_core in 106 x 57 um (6028 um2, ``signoff run signoff/gm_core.toml``). The quad is a 2 x 2 common centroid
with M1, M3 and M2, M4 on the diagonals. The two level shifters are mirror images about the quad's axis,
each device group in its own p-well, all in one deep n-well. Each isolator's copy unit sits between
the two units of its shunt. The two 7 x 7 um Miller capacitors sit over the PMOS row, and their series
NMOS at the ends of the substrate row. The cell passes Magic DRC,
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
Icopy = (beta/2)(vcap - Vth)^2, and feed both chains. The input pin sinks Ioff and the dark pedestal,
so the input diode's current Iz is Iin plus both. The input chain gives sqrt(I0 Ix)(Iz/Ix)^k with
Ix = Icopy + Ixs (the standing x current), with the divider's output held under its ceiling qmax,
and the feedback chain gives sqrt(I0 Ix)(Icopy/Ix)^k. So the lead zero acts in the loop and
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
     - 920.0 / 935.6 kHz
     - 1.67 %
     - 231.3 / 232.9 kHz
     - 0.71 %
     - 180.5 uA/V2
     - 45.7 / 54.9 ns
   * - ss_cold
     - 807.8 / 821.5 kHz
     - 1.68 %
     - 210.1 / 210.7 kHz
     - 0.30 %
     - 233.8 uA/V2
     - 46.3 / 54.8 ns
   * - ff_hot
     - 1003.0 / 1028.0 kHz
     - 2.42 %
     - 241.9 / 244.8 kHz
     - 1.20 %
     - 136.1 uA/V2
     - 45.9 / 55.8 ns
   * - ff_cold
     - 1296.0 / 1326.4 kHz
     - 2.29 %
     - 324.9 / 329.4 kHz
     - 1.36 %
     - 241.0 uA/V2
     - 37.6 / 46.0 ns
   * - ss_hot
     - 637.6 / 646.0 kHz
     - 1.29 %
     - 159.2 / 159.3 kHz
     - 0.09 %
     - 131.5 uA/V2
     - 55.4 / 65.5 ns

Figures from the model bench of the last ``signoff run signoff/tavsqrtfilter.toml``, gm_core extracted.
The lags are the group delays 1/(Q w0) of the fitted sections at 4 uA. The feedback path's 54.9 ns at
tt agrees with the 57.4 ns that ``first_order`` measures from vcap round the chains at 4 uA
(``signoff sim signoff/budgets.toml first_order --corner tt``). The fitted parameters are below.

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
     - 1.046
     - 0.9449
     - 1.11
     - 1.131
     - 0.9413
   * - ``k_exp``
     - its exponent on I0 Iout
     -
     - -0.02573
     - -0.1247
     - -0.03043
     - -0.02224
     - -0.1118
   * - ``ioff_ratio``
     - offset current over I0
     -
     - 0.5427
     - 0.5581
     - 0.5299
     - 0.5489
     - 0.5364
   * - ``iped_ratio``
     - dark pedestal over I0
     -
     - 0.1099
     - 0.1014
     - 0.1195
     - 0.1124
     - 0.1073
   * - ``ixs_ratio``
     - standing x current over I0
     -
     - 0.09297
     - 0.08479
     - 0.1014
     - 0.09595
     - 0.09098
   * - ``qmax``
     - divider ceiling
     - uA
     - 48.79
     - 36.6
     - 60.3
     - 63.3
     - 37.82
   * - ``f0_ff``
     - input-path lag, corner
     - MHz
     - 5.43
     - 5.303
     - 5.225
     - 6.353
     - 4.466
   * - ``q_ff``
     - input-path lag, Q
     -
     - 0.6415
     - 0.6479
     - 0.6638
     - 0.6654
     - 0.6432
   * - ``f0_fb``
     - feedback-path lag, corner
     - MHz
     - 4.084
     - 4
     - 3.936
     - 4.781
     - 3.38
   * - ``q_fb``
     - feedback-path lag, Q
     -
     - 0.7095
     - 0.7255
     - 0.7249
     - 0.7234
     - 0.7194
   * - ``lag_exp``
     - lag corner exponent on I0 Iout
     -
     - 0.2946
     - 0.2178
     - 0.3048
     - 0.3023
     - 0.2085
   * - ``cint``
     - integrating capacitor
     - pF
     - 5.955
     - 6.677
     - 5.323
     - 5.314
     - 6.642
   * - ``rlead``
     - lead resistor
     - kohm
     - 8.126
     - 8.713
     - 7.397
     - 7.061
     - 9.195
   * - ``cpar``
     - other capacitance on vcap
     - pF
     - 0.3428
     - 0.3641
     - 0.3767
     - 0.3158
     - 0.3834
   * - ``cbank``
     - slow-range bank
     - pF
     - 19.65
     - 21.97
     - 17.44
     - 17.44
     - 21.97
   * - ``rbank``
     - bank resistor and switch
     - kohm
     - 2.317
     - 2.676
     - 2.056
     - 1.896
     - 2.867
   * - ``betain``
     - input diode beta
     - uA/V2
     - 213.4
     - 250.3
     - 175
     - 269.7
     - 165.3
   * - ``vthin``
     - input diode threshold
     - mV
     - 994.2
     - 1084
     - 875.9
     - 1066
     - 894.4
   * - ``cin``
     - input node capacitance
     - pF
     - 0.3591
     - 0.3619
     - 0.3522
     - 0.3708
     - 0.3466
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
     - 45.86
     - 45.39
     - 46.45
     - 45.77
     - 46

Run: signoff run signoff/tavsqrtfilter.toml, 2026-12-26

.. end of model parameters

To use the model, compile it once (``openvaf model/tavsqrtfilter.va`` gives
``tavsqrtfilter.osdi``) and include a ``.model`` card. ``model/tavsqrtfilter_tt.spice`` is the tt
card, written whole by ``model/fit.py`` and copied there by ``make model-card``; the model bench's
run folder holds the card of each corner as ``model_params.spice``. Then three lines do it, the
first in ``.spiceinit`` (or as ``pre_osdi`` in the deck's ``.control`` block) and the other two in
the deck::

    osdi tavsqrtfilter.osdi
    .include model/tavsqrtfilter_tt.spice
    nfilter iin iout i0 rng pd vdd vss tavsqrtfilter_model

The tt card gives every parameter, so none falls back on the defaults in the Verilog-A source:

.. model card: generated by model/fit.py

::

    * tavsqrtfilter model card at tt, written by model/fit.py from block runs; not hand-edited
    .model tavsqrtfilter_model tavsqrtfilter
    + beta=0.000180537 vth=0.417548 nslope=1.39292 beta0=0.00022014
    + vth0=0.523668 betain=0.000213358 vthin=0.994153 cin=3.59131e-13
    + kslope=1.04601 k_exp=-0.0257287 ioff_ratio=0.542741 iped_ratio=0.109906
    + ixs_ratio=0.092968 qmax=4.87866e-05 f0_ff=5.43049e+06 q_ff=0.64154
    + f0_fb=4.08426e+06 q_fb=0.709487 lag_exp=0.294573 iref0=3.99983e-06
    + irefm=6.61048e-06 cpar=3.42761e-13 router=1490.36 cmid=2.5496e-13
    + rlead=8125.59 cint=5.95545e-12 rbank=2317.07 cbank=1.96472e-11
    + idd_ratio=45.8597
    + rswitch=1 ghold=4e-05 gdischarge=1e-06 vout_knee=0.1
    + gleak=1e-12 vlogic=0.05

.. end of model card

The model's distortion comes only from the chain slope exponent k and its level dependence, both
fitted from small-signal runs, so its THD is an estimate. At 4 uA p-p, 100 kHz and tt it reads
-53.4 dB against -50.1 dB from the transistors, and at 6.4 uA p-p -48.3 dB against -45.8 dB
(``make record-thd``), so it is optimistic by 2.5 to 3.4 dB. Its cutoff at tt is within 3.6 % of
the transistors' on the fast range and 1.2 % on the slow range at I0 = 2, 4 and 8 uA (``make
record-tuning``). The level laws are fitted from 2 to 8 uA with the input equal to I0. At ss_cold
the chains' slope drops from 0.94 at 4 uA to 0.69 at 8 uA (0.73 at ss_hot), and a single power law
fits those corners poorly away from 4 uA. Both inputs of the second chain take the feedback path's
lag, although the transistors bring its z through its own diode at ``iz2``. The fitted section
stands for the sum. The model has no mismatch, noise or divider slewing, and its wake-up has not
been compared with the transistors'. It has no wake-up flag either: its output follows vcap from
the first instant.

tavsqrtbiquad, the second-order section
---------------------------------------

tavsqrtbiquad is a second-order low-pass section built from the same cells, for a channel that needs
40 dB per decade ahead of its sampler. It has the first-order filter's pins, and they behave the same
way: ``iin`` sources the photocurrent, ``iout`` sinks the output, ``i0`` takes the 4 uA tuning
current, ``rng`` selects the range and ``pd`` powers every branch down.

Two integrators share one bias, with two more I0 copies (``i0_pair``) for the second integrator's GM
cells. Integrator A is lossless and holds the state I1 on CA, and integrator B is the first-order
filter with I1 as its input, holding the output I2 on CB. With g = sqrt(2 beta I0):

.. list-table::
   :header-rows: 1

   * - Integrator
     - x input
     - z inputs
     - State equation
   * - A (``xa``)
     - I1, its own copy
     - Iin and I2
     - CA dI1/dt = g (Iin - I2)
   * - B (``xb``)
     - I2, its own copy
     - I1 and I2
     - CB dI2/dt = g (I1 - I2)

This gives H(s) = 1/(1 + s CA/g + s^2 CA CB/g^2), with w0 = g/sqrt(CA CB) and Q = sqrt(CB/CA). A
feeds B from the copy of MF on its plate, so the forward path carries no lead. B returns I2 through
two copies: ``c1``, on the tap below its top lead resistor, to its own second z input, and ``c2``, on
the top, to A's. The outer loop holds two chains' lag and B's own loop one, which is why the outer
copy takes the longer lead. The offset current is sunk once at ``iin`` and taken back once at
``iout``, so both states carry Iin plus Ioff and the pin gives Iin plus the dark pedestal.

The chains' lag raises Q above sqrt(CB/CA) and widens the spread of the -3 dB point over the
corners, so CA, CB and B's leads were set on the transistor section's response at the five corners.
CA is 7.5 pF, CB 3.75 pF, and B's leads are about 25 and 27 kohm. The slow range adds a bank of
25.8 pF to A and 13.7 pF to B, sized on their own because the lag counts four times less there. The
section holds 50.7 pF of MIM in all. A's leads reach only its own x copy and flag, and are the
shortest the cell allows.

Every row of the section, from its last sign-off run:

.. section results: generated by scripts/results_table.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - Worst (where)
     - Margin
     - Status
     - Source
   * - bq_cutoff_fast
     - 600..1400 kHz
     - 915.6
     - 631.2 (ss_hot)
     - 31.2 kHz
     - met
     - schematic, gm_core extracted
   * - bq_cutoff_slow
     - 150..350 kHz
     - 232.7
     - 159.5 (ss_hot)
     - 9.522 kHz
     - met
     - schematic, gm_core extracted
   * - bq_peaking_fast
     - <= 1 dB
     - 0.09327
     - 0.2969 (ff_hot)
     - 0.7031 dB
     - met
     - schematic, gm_core extracted
   * - bq_peaking_slow
     - <= 1 dB
     - 0.003605
     - 0.01791 (ff_hot)
     - 0.9821 dB
     - met
     - schematic, gm_core extracted
   * - bq_stopband
     - >= 34 dB
     - 50.34
     - 45.41 (ss_cold)
     - 11.41 dB
     - met
     - schematic, gm_core extracted
   * - bq_gain_tenth_mismatch
     - 0.85..1.15 A/A
     - 1.007
     - 1.007 +- 0.08581 (30 samples)
     - 0.05748 A/A
     - met
     - schematic, gm_core extracted
   * - bq_function_tt
     - 0.9..1.1 A/A
     - 1.073
     - 1.073 (tt)
     - 0.02743 A/A
     - met
     - schematic, gm_core extracted
   * - bq_function
     - 0.9..1.1 A/A
     - 1.073
     - 1.079 (ff_hot)
     - 0.02113 A/A
     - met
     - schematic, gm_core extracted
   * - bq_thd
     - <= -40 dB
     - -47.55
     - -45.24 (ff_hot)
     - 5.237 dB
     - met
     - schematic, gm_core extracted
   * - bq_wake_fast
     - <= 5 us
     - 3.387
     - 4.086 (ss_hot)
     - 0.9143 us
     - met
     - schematic, gm_core extracted
   * - bq_wake_fast_budget
     - <= 4 us
     - 3.387
     - 4.086 (ss_hot)
     - -0.0857 us
     - pending
     - schematic, gm_core extracted
   * - bq_wake_slow
     - <= 20 us
     - 9.129
     - 11.58 (ss_hot)
     - 8.425 us
     - met
     - schematic, gm_core extracted
   * - bq_idd_active
     - <= 400 uA
     - 376.9
     - 376.9 (tt)
     - 23.07 uA
     - met
     - schematic, gm_core extracted
   * - bq_idd_powerdown
     - <= 500 nA
     - 1.628
     - 243.2 (ff_hot)
     - 256.8 nA
     - met
     - schematic, gm_core extracted
   * - bq_stability
     - >= 45 deg
     - 57.69
     - 55.33 (ff_hot)
     - 10.33 deg
     - met
     - schematic, gm_core extracted
   * - bq_model_cutoff_fast
     - <= 5 %
     - 1.614
     - 1.782 (ss_hot)
     - 3.218 %
     - met
     - schematic, gm_core extracted
   * - bq_model_cutoff_slow
     - <= 5 %
     - 0.294
     - 0.974 (ss_hot)
     - 4.026 %
     - met
     - schematic, gm_core extracted

Run: signoff run signoff/tavsqrtbiquad.toml, 2026-12-26

.. end of section results

The section's run is ``signoff run signoff/tavsqrtbiquad.toml``, with gm_core extracted, and CI runs
it. The fast wake ends at 4.09 us at ss_hot (3.39 us at tt), inside the 5 us row, and misses the own
4 us row there by 0.09 us. Every other row is met. Each of the 30 mismatch samples gives its gain at
fc/10, 0.921 to 1.093 at mean +- 3 sigma against 0.85 to 1.15.

.. image:: bode_section_tt.png
   :alt: Bode plot of the section and of the first-order filter on both ranges at tt

The response at tt is flat to within 0.1 dB on the fast range (916 kHz) and falls 50 dB at ten
times the cutoff, where the first-order filter falls 20 dB (``make section``). Over the corners the
fast range runs from 631 to 1309 kHz with at most 0.30 dB of peaking, and the stopband at ten times
the cutoff stays above 45.4 dB.

.. image:: step_section_tt.png
   :alt: step response of the section, 2 to 6 uA, fast range, tt

.. image:: wake_section_tt.png
   :alt: wake-up of the section from a dead supply and from power-down, fast range, tt

A is lossless, so until B's flag is set B's exports carry almost nothing and A would integrate the
whole input. A switch (``xswa``) therefore ties A's own copy ``c1`` to its second z input while B's
flag reads waking (B's ``waking`` port), and A runs as a first-order filter until B is awake. The
section loads pb with about twice the filter's gate area, so its ``i0_pair`` adds two more 4 uA
reference legs to pb, which comes down in 0.92 us at ss_hot. B's flag then sets 2.36 us after
release there, and the fast wake ends within 2.97 to 4.09 us over the corners, peaking at 1.06 to
1.09 times its final value (``bq_wake_fast``).

With no light the section settles with both states near 2.4 uA (Ioff plus the pedestal), and the
least either reaches after the light goes off is 1.78 uA. The first 4 uA step after 1 ms of dark
settles to 1 % in 2.0 us, and the output in the dark is 455 nA at tt (``make section-review``,
``bq_dark``). The dark bench has no row.

The supply current at tt is 377 uA on the fast range, and 243 nA at most when powered down
(ff_hot). Input-referred noise at 100 kHz is 7.19 pA/rtHz at tt on the fast range, and the output
noise to ten times the cutoff is 11.9 nA (``bq_noise``). The least saturation margin at ss_cold,
1.71 V, over 2 to 6 uA is 30.8 mV, set by the same shifter device as in the first-order filter
(``bq_headroom``). The chains' lag from each z port to its plate at tt and 4 uA is 50 to 77 ns
(``bq_lag``).

Every loop of the section keeps its phase margin at every corner: the four divider loops, the
isolator loops of all eight cores (broken at each shifter's output on schematic replicas beside
them), B's own loop and the outer loop on both ranges (``bq_stab``, row ``bq_stability``). The
outer loop always has the least, 55.3 deg at ff_hot, and the isolator loops read 62.6 deg and more.

The section needs no nodeset for its operating point, since the wake window sets both flags. Its
ac bench runs one section a deck with ngspice's transient operating point switched off. At the
five corners and over the 30 fast-range samples at tt every operating point is found, by gmin
stepping or, in one of the 40 runs, by source stepping. The runs that no row makes find theirs too:
30 slow-range samples at tt, 30 samples of each range at ss_cold (seven of them by source stepping)
and the ten corner crossings.

The section's Verilog-A model (``model/tavsqrtbiquad.va``) has two model integrators with the
first-order model's beta, chain laws and lag, fitted from the same block runs at each corner with the
section's own C and leads (``model/fit_biquad.py``, the ``bq_model`` bench). Its -3 dB point is within
1.8 % of the transistors' on the fast range and 1.0 % on the slow range at every corner. It reads
THD 4.2 dB better than the transistors at 4 uA p-p, so distortion is taken from the transistor bench.

Open items
----------

The design budgets, tighter than the specification's limits, are rows of their own configuration,
``signoff/budgets.toml``, which CI runs after the first-order filter's. Those not met stand in
``signoff/pending`` under their row keys, each with the figure that signoff printed: the feedback
lag, the cutoff window over the corners, the saturation margin at ss_cold, the noise, the fast wake
at ss_hot, the output's peak above the input's on deep modulation (the dark pedestal), the
single-cell GM law, THD at 6.4 uA p-p (which is also the specification's stretch row) and the model's
fast cutoff at ff_hot and ff_cold. Every binding row of the specification is met. The dark output's
budget is not met over 30 samples in the budgets run (-93.9 nA at mean - 3 sigma). It read +59.1 nA
and -60.8 nA on the same pedestal before the wake window's devices and then the isolators' resistors
handed every device other draws, which shows that its margin is within the sampling spread of 30
samples. The offset pair is to be made one
matched structure. The section's own open item is its fast wake's 4 us budget at ss_hot. The ten
corner crossings were run on both tops (``make crossings``, ``doc/crossings.rst``). Every measured
row is met there but one: at ss, 1.71 V, -20 C with low capacitors the filter's divider loop reads
43.5 deg with no light (53.3 deg at 4 uA), which ``signoff/pending`` lists. The section's least loop
margin is 53.3 deg, at the same crossing, and every section run finds its operating point.
