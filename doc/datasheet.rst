tavsqrtfilter datasheet
=======================

tavsqrtfilter is a first-order current-mode low-pass filter for a photodiode channel. It takes the
photocurrent at ``iin``, sinks the filtered current at ``iout`` with unity gain, and sets its cutoff
from a 4 uA tuning current I0: about 0.9 MHz on the fast range and a quarter of that on the slow range.
Inside, the filter works in the square-root domain. The state is the voltage on a MIM capacitor, and a
square-law transistor MF turns it into the output current. Two translinear chains then feed the
capacitor with exactly the current that makes the input-to-output relation linear.

The geometric-mean core (gm_core) is drawn, and every figure here simulates its extracted netlist
inside the schematic filter, in ngspice with the sky130 models. The figures of the specification's
rows are in the README's results table, from the last ``signoff run signoff/tavsqrtfilter.toml``.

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
     - 0 selects the fast range (C), 1 the slow range (C plus three more units of C).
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
larger. A floating level shifter of lvt units (one, three and four fingers at 1 uA each) makes
each target. Its last follower has its source on the drain node and its drain on the gate of a PMOS
shunt, a flipped voltage follower, so the shunt supplies the drain current and a half-size copy of
the shunt gives the output. The squarer/divider is the same core in a loop that adjusts the current
into its own M2 diode until the core's half-sum equals the input.

Both chains see the same x currents (copies of Iout), and their z inputs pass through matched PMOS and
NMOS mirrors, so at DC the law errors of the two chains cancel and Iout = Iin to the matching of the
chains. The GM2 output reaches the capacitor through an NMOS mirror, which gives the sign of Ic.

An offset current of 2 uA, from the same 1 uA bias units as the shifters, is added to the input mirror
and taken back at the output pin. Every translinear current therefore stays at 2 uA or more, even with
no light, and a dark input gives a dark output with no dead zone.

The chains are not infinitely fast. Their lag, about 60 ns at tt (the RC that cancels it in ``first_order``), would make the fast
range second order. A kit poly resistor of about 9 kohm in series with C gives a zero that cancels that lag, and
the slow range's three extra units of C have a resistor of a third of the value, so both ranges keep
the same zero. The price is a shelf in the stopband and a fast partial rise at the start of a step
(see below).

For a change of range, NMOS switches add three more units of C. While the fast range is selected, the
extra plate is held at a replica of vcap that takes one more leg of the Iout mirror, so the plate
follows vcap at every input and a change dumps little charge.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Run
   * - Supply current, fast range, 4 uA input
     - 163 uA at tt
     - ``signoff run``, ``idd``
   * - Capacitance on vcap, fast range
     - 6.9 pF at tt, of which the MIM is 6.6 pF
     - ``signoff sim ... first_order --corner tt``
   * - Phase at the -3 dB point, fast range
     - -52.0 deg at tt, -47.3 to -57.7 deg over the four corners
     - ``signoff sim ... first_order``
   * - Cutoff against sqrt(2 beta I0)/(2 pi C)
     - 0.89 to 1.11 over the four corners
     - ``signoff sim ... first_order``
   * - Fast-range attenuation at 3, 5 and 7 MHz
     - -8.4, -9.7 and -11.6 dB at tt (a single pole at the same cutoff: -11.0, -15.2, -18.1 dB)
     - ``make sim`` (``doc/bode_tt.png``)
   * - Step 2 to 6 uA, fast range
     - no overshoot; about two thirds of the step within 0.1 us, the rest exponential
     - ``make sim`` (``doc/step_tt.png``)
   * - Output overshoot while waking up
     - peaks at 23.8 uA for about 0.2 us with a 4 uA input, fast range
     - ``make sim`` (``doc/wake_tt.png``)
   * - Static gain from 2 to 6 uA DC
     - 1.020 to 1.014 at ss_cold
     - ``signoff sim ... review_headroom --corner ss_cold --schematic``
   * - Settling after a range change, 2 to 6 uA DC
     - within 0.75 us
     - ``signoff sim ... review_rng_toggle --corner tt``
   * - Least saturation margin, ss_cold, 1.71 V, 2 to 6 uA
     - 78 mV
     - ``signoff sim ... review_headroom --corner ss_cold --schematic``

.. image:: bode_tt.png

.. image:: step_tt.png

.. image:: wake_tt.png

Layout of gm_core
-----------------

``layout/gm_core.py`` draws gm_core in 61 x 68 um (4162 um2, ``signoff run signoff/gm_core.toml``). The quad is a 2 x 2 common centroid
with M1, M3 and M2, M4 on the diagonals. The two level shifters are mirror images about the quad's axis,
each device group in its own p-well, all in one deep n-well. Each isolator's copy sits next to its
shunt, and the two 7 x 7 um Miller capacitors sit over the PMOS row. The cell passes Magic DRC,
KLayout DRC and netgen LVS, and the filter simulates its capacitance-only extraction. Magic extracts
no p-well junction, so each instance of gm_core has a ``gm_core_load`` beside it with the junctions
of the drawn wells.

.. image:: gm_core_layout.png

Limits of this stage
--------------------

The Verilog-A model, its records and its planted fault are not built yet. Several design budgets that
are tighter than the specification's limits are not met, and ``signoff/pending`` lists each with its
figure. The fast wake-up takes up to 2.9 us against a budget of 2.5 us and overshoots to six times its
final value. The output peaks up to 0.1 uA above the input on deep modulation, from the static gain.
The level shift and the single-cell GM law miss their budgets, while the whole chain meets its
static gain and THD.
