tavsqrtfilter datasheet
=======================

tavsqrtfilter is a first-order current-mode low-pass filter for a photodiode channel. It takes the
photocurrent at ``iin``, sinks the filtered current at ``iout`` with unity gain, and sets its cutoff
from a 4 uA tuning current I0: about 1 MHz on the fast range and a quarter of that on the slow range.
Inside, the filter works in the square-root domain. The state is the voltage on a MIM capacitor, and a
square-law transistor MF turns it into the output current. Two translinear chains then feed the
capacitor with exactly the current that makes the input-to-output relation linear.

Every figure here comes from the schematic with estimated wire loads, in ngspice with the sky130
models. The figures of the specification's rows are in the README's results table, from the last
``signoff run signoff/tavsqrtfilter.toml``.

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
       0.65 V at 4 uA and tt.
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
     - 1 opens a switch in every branch, the I0 branch included. The capacitor keeps its charge.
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
larger. A floating level shifter of three lvt units (one, three and four fingers at 1 uA each) makes
each target. Its last follower has its source on the drain node and its drain on the gate of a PMOS
shunt, a flipped voltage follower, so the shunt supplies the drain current and a half-size copy of
the shunt gives the output. The squarer/divider is the same core in a loop that adjusts the current
into its own M2 diode until the core's half-sum equals the input.

Both chains see the same x currents (copies of Iout), and their z inputs pass through matched PMOS and
NMOS mirrors, so at DC the law errors of the two chains cancel and Iout = Iin to the matching of the
chains. The GM2 output reaches the capacitor through an NMOS mirror, which gives the sign of Ic.

For a change of range, NMOS switches add three more units of C. While the fast range is selected, the
extra plate is held at a replica of the quiescent vcap, so the change dumps little charge.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Run
   * - Supply current, fast range, 4 uA input
     - 121 uA at tt
     - ``signoff run``, ``idd``
   * - Capacitance on vcap, fast range
     - 7.6 pF, of which the MIM is 7.2 pF
     - ``signoff sim ... review_poles --corner tt``
   * - Phase at the -3 dB point, fast range
     - about -90 deg, from the lag of the inner loops
     - ``make sim`` (``doc/bode_tt.png``)
   * - Output overshoot while waking up
     - up to 27 uA for about 0.3 us, fast range, 4 uA input
     - ``make sim`` (``doc/wake_tt.png``)
   * - Static gain from 2 to 6 uA DC
     - 1.0053 to 1.0036 at ss_cold
     - ``signoff sim ... review_headroom --corner ss_cold``
   * - Settling after a range change
     - 1.04 us to the slow range, 0.24 us back
     - ``signoff sim ... review_rng_toggle --corner tt``

Note that the fast range's -3 dB point lies above gm(MF)/(2 pi C) by a factor of 1.6 because of the
inner loops' lag, so the response drops faster than a single pole above the cutoff. Below 100 kHz
the phase is that of a single pole at about 720 kHz on the fast range and 195 kHz on the slow range
(``make sim`` at tt).

.. image:: bode_tt.png

.. image:: wake_tt.png

Limits of the first cut
-----------------------

The gm_core layout, the extracted netlist and the Verilog-A model are not built yet. The gain
mismatch row is met by one of the two instances of the ac bench and missed by the other
(``signoff/pending``). The shifter output sink leaves its saturation at ss_cold when the input is near
2 uA (``doc/design_review.rst``, R1).
