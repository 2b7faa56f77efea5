Design review
=============

The plan of tavsqrtfilter was reviewed before any design work by reading the specification, the plan and
the kit's model cards, with one PMOS operating point checked in ngspice. Eight faults were found (R1 to
R8). The first cut was then read and measured as a whole (netlists, waveforms, the sign-off run, three
crossings), which found ten more (R9 to R18). The built filter and the plan of the second-order section
were then read as a user of an anti-alias stage would, which found nine more (R19 to R27). The filter
after those changes, and the revised plan of the section, were read and measured once more, which found
seven more (R28 to R34). The built section and the plan of the drawn rest were measured and read last,
which found seven more (R35 to R41). Breaking each isolator loop at its shifter's output found one
more (R42). The table gives each failing case, how severe it is, what the
design does about it and the test or run that covers it. Figures name the run that made them: ``signoff
sim signoff/tavsqrtfilter.toml BENCH --corner C`` on the schematic of the committed cells, or the whole
``signoff run``.

Severity is critical where the circuit could not work as planned, major where a locked row is at risk
and minor where a bench or budget contradicted itself.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 30 32

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, and result
   * - R1
     - critical
     - The pfet_01v8 gate-source drop is 1.12 to 1.32 V at 4 uA, not 0.85 V. A PMOS diode above an
       NMOS gate-source drop and a saturation drop needs about 2.1 V at ss_cold and 1.71 V.
     - No branch stacks a PMOS diode on an NMOS diode. The GM output needs no PMOS mirror at all: the
       isolator's PMOS shunt feeds the triode/saturation drain and a half-size copy of it gives the
       output. PMOS diodes run wide. Power-down switches sit at PMOS sources with a few millivolts of
       drop.
     - ``review_headroom`` at ss_cold, Iin = 2, 4 and 6 uA: least Vds - Vdsat is 78.3 mV (schematic
       names), in the shifter's output sink (xib4) of GM1 when Iin is 2 uA, met. The sink runs near
       weak inversion on its own diode.
   * - R2
     - critical
     - A plain cascode isolator with its gate at the shifter output (about 0.2 V) is off, so I3 = I4 = 0
       and the divider loop rails.
     - The isolator is a flipped voltage follower. The shifter's last follower (ML3) has its source on
       the drain node d3 and its drain on the shunt gate f, so the loop holds d3 at the shifter's
       target while the shunt carries I3. A Miller capacitor from f to d3 sets its margin (R42).
     - ``stab`` (locked row, every corner): least phase margin 55.0 deg at ff_cold over the two
       divider loops and eight isolator loops, lit and dark (whole ``signoff run``). ``review_gm_law`` at tt: law within
       12.7 % over Iy/Ix = 0.4 to 2.5, monotonic to 0.1 and 4. Met for the row; the law budget of 3 %
       is not, see R3.
   * - R3
     - major
     - With four equal currents and a 1:4:4 shifter, the two followers run in moderate inversion and
       the shift falls short of Vth, by 27 mV at tt in this design.
     - Ib is 1 uA. The first cut used followers of three and four unit fingers (1:3:4) to give back the
       shift that moderate inversion takes away. Since R28 the ratio is the specification's 1:4:4:
       ML1 is one 1.26/9 um device, whose lower Vgs gives the shift back, and the followers are four
       0.84/6 um and four 0.42/3 um units.
     - ``review_gm_law`` at tt: shift error +6.3 mV against M3's Vth, inside the +-10 mV budget.
       ``review_headroom`` at ss_cold: 52 mV. ``thd`` (locked row): -43.8 dB at the worst corner
       (ff_hot), met. The own budget of -46 dB is open in ``signoff/pending``.
   * - R4
     - major
     - Near Iout = 0 both dividers starve, both q outputs rail and Ic is the difference of two railed
       chains, so the filter can stall.
     - A bleed of I0/16 into each divider's sum node, equal in both chains. The first bleed of I0/64
       still let one mismatch sample settle at a false point (vcap 0.45 V, Iout near 0.2 uA), which
       I0/16 removes.
     - ``wake_fast`` and ``wake_slow`` from a zero state and from power-down release: 2.89 us and
       5.89 us at the worst corner (ss_cold), met. ``review_dark`` at ff_hot (1 ms dark, then 4 uA):
       settles in 0.93 us. The 30 mismatch samples of ``ac`` all find the right operating point.
   * - R5
     - major
     - The 3C plate holder as a PMOS passing 0.7 V is never on, so the plate floats and a range
       change dumps charge.
     - NMOS range switches driven by the integrator's own two inverters. While rng = 0 an NMOS switch
       holds the plate at a replica of vcap (an MF-like diode on one more leg of the Iout mirror).
     - ``review_rng_toggle`` at 2, 4 and 6 uA DC, at tt, ss_cold and ff_hot: Iout moves by at most
       0.24 uA once the 20 ns switching glitch is over, and settles in at most 1.22 us (limits of the
       wake rows: 20 and 5 us).
   * - R6
     - major
     - About twenty current ratios lie in the gain path; with small devices 3 sigma of the gain is
       22 to 25 %.
     - Gain-path devices have at least 25 um2 of gate: quad and MF devices 4.8/6 um, PMOS mirrors
       14/2 um, isolator shunts and copies 25/2 and 12.5/2 um. Ratios are built from repeated
       instances.
     - ``ac`` with 30 fixed-seed samples at tt: mean - 3 sigma is 0.888 (fast-range instance) and
       0.892 (slow-range instance), both met (see R11). The sizing attempts are recorded in the
       design notes.
   * - R7
     - major
     - The loop's inner poles and the gate capacitance on vcap move the cutoff; a model of beta, Vth
       and the DSM scale alone misses the 5 % model row.
     - C counts the whole capacitance on vcap (5.5 pF at tt with the gates). The lag of the inner
       poles is cancelled by the lead resistor of R9 rather than hidden in a larger C. The slow range
       adds a bank of three equal MIM units.
     - ``first_order`` (see R9) replaced the first cut's ``review_poles``, where the cutoff was 1.60
       times gm(MF)/(2 pi C_vcap). Now it is 0.80 to 1.05 times sqrt(2 beta I0)/(2 pi C_vcap)
       over the five corners, lower than 1 because the output carries the forward chain's lag (R19).
       ``ac`` (locked rows): fast cutoff 660 to 1270 kHz, slow 165.0 to 325.0 kHz, met. The model's lag
       terms come with the model.
   * - R8
     - minor
     - A GM-law budget over 1 to 16 uA contradicts the shift budget and the headroom.
     - The GM law is judged over the filter's range, Ix = I0 and Iy/Ix = 0.4 to 2.5, and must be
       monotonic beyond.
     - ``review_gm_law`` at tt: monotonic from 0.1 to 4 times I0; law error 12.7 % over the range,
       against 3 %. ``review_sqdiv_law`` at tt: 74.7 % over Iz/Ix = 0.4 to 2.5. The errors of the
       divider and the GM cell are nearly inverse, so the chain's static gain stays within 0.7 % from
       2 to 6 uA at ss_cold (``review_headroom``). Open as a single-cell budget.
   * - R9
     - major
     - The fast range was second order: -90.7 deg at the -3 dB point, 7.7 % overshoot on the 2 to 6 uA
       step, cutoff 1.59 times gm(MF)/(2 pi C). About 80 ns of lag in the chains acted as one pole
       near twice the cutoff.
     - Mirrors at higher overdrive, quad and shifter at shorter length where matching allowed, and
       a lead zero: a kit poly resistor in series with C (about 9 kohm, a third of that with the 3C
       bank) cancels the remaining lag. C is 6.6 pF of MIM. Three attempts are in the design
       notes.
     - ``first_order``, gm_core extracted: phase at fc -52.0, -47.3, -56.2 and -57.7 deg at tt,
       ss_cold, ff_cold and ff_hot; no overshoot; cutoff 0.89 to 1.11 times sqrt(2 beta I0)/(2 pi C).
       Met.
   * - R10
     - major
     - The fast cutoff left its window at cold with low capacitors (1739 kHz at ff, 1.89 V, -20 C).
     - With R9 done, the cutoff follows sqrt(2 beta I0)/C. After R28, C is 5.5 pF of MIM and the slow
       range's bank 3.6 C, which centres the five locked corners. ff_cold and ss_hot are locked
       corners.
     - ``signoff run``: 660 to 1270 kHz fast and 165.0 to 325.0 kHz slow over the five corners, inside
       650..1300 and 165..325. ``make crossings`` before R28: every locked row met at the ten other
       crossings (``doc/crossings.rst``). Not rerun after R28, so listed in ``signoff/pending``.
   * - R11
     - major
     - Gain mismatch of the slow-range instance missed (mean - 3 sigma 0.823, sigma 5.2 %).
     - Quad and integrator mirrors longer where the speed allowed. A variance study by device group
       (``scripts/variance_study.py``) guided the attempts recorded in the design notes.
     - ``signoff run``, 30 samples at tt, gm_core extracted: 0.888..1.119 fast (sigma 3.85 %) and
       0.892..1.109 slow (sigma 3.6 %) at the last sign-off before R19 to R27. With the changes for
       them, the same 30 samples read 0.833..1.161 and 0.840..1.148 (sigma 5.5 and 5.1 %). Both rows
       are met again after R28.
   * - R12
     - major
     - The shifter's output sink left saturation at ss_cold with 2 uA input (-34.5 mV).
     - The sink is a single 20/4 um NMOS near weak inversion on its own diode, fed by an Ib unit like
       the follower's source. The offset current of R13 also raises d3.
     - ``review_headroom`` at ss_cold (schematic names): least Vds - Vdsat 78.3 mV, in the same sink. Met.
   * - R13
     - major
     - An input dip below the bleed railed the dividers, and the output spiked to 17 uA every cycle.
     - A 2 uA offset current from the pb line is added to the input mirror and taken back at the output
       pin, so every translinear current stays at 2 uA or more. At 1 uA the chains were slow enough at
       the floor that a light pulse overshot by 1.0 uA.
     - ``deep_modulation`` at tt: no spike, THD -39.8 dB on 4 +- 3.6 uA. The output peaks 0.03 uA above
       the sine's peak and 0.04 uA above the pulse's, from the static gain of 1.01 to 1.02. The
       bench asks for none, so the item is open in ``signoff/pending``.
   * - R14
     - critical
     - Estimated loads and deep n-well diodes inside gm_core would fail LVS.
     - They sit in ``gm_core_load`` beside each gm_core instance, sized from the wells that the layout
       script draws. gm_core brings out its p-well nodes for it.
     - ``signoff run signoff/gm_core.toml``: DRC clean, LVS match, C extraction. Met.
   * - R15
     - major
     - ``stab`` built its own schematic copies, so it would never see the drawn cell.
     - The divider loops are opened outside the cell, at gm_core's y port, around the extracted cell.
       The isolator loops are broken in schematic replicas of the cores (R42). gm_core's own step row
       and ``ring`` judge the drawn cell.
     - ``stab`` (locked row): least margin 55.0 deg at ff_cold. ``gm_core_step`` on the extracted cell:
       overshoot 3.2 to 4.7 % at tt, ss_cold and ff_hot (limit 10 %).
   * - R16
     - major
     - A model fitted as planned would miss the 5 % cutoff row.
     - The model takes k from the chains' small-signal slope (the loop admittance at vcap), not from
       their DC scale, and each chain's residual lag as a second-order section whose corner follows
       I0 times the MF current. The lags are fitted from the filter built from its blocks with vcap
       held for ac, at 2, 4 and 8 uA, gm_core extracted, weighted to the band around the cutoff.
       The lead resistor of R9 is in the model as Rlead in series with C.
     - ``model`` in ``signoff run``: model_cutoff_fast 0.32 to 0.70 % and model_cutoff_slow 0.09 to
       0.15 % over the five corners, with MF on the capacitor plate and the copies on vcap. Before
       that change, the four corners read 0.51 to 1.35 % and 0.18 % or less. The model's THD
       against ``thd`` at 4 uA p-p and tt is printed by ``make record-thd``: -48.5 against -48.8 dB,
       and -41.4 against -42.2 dB at 6.4 uA p-p. Its cutoff is within 1.8 % of the transistors' at
       2, 4 and 8 uA on both ranges (``make record-tuning``).
   * - R17
     - minor
     - The datasheet said the capacitor keeps its charge in power-down.
     - The pin description says that vcap discharges and that every wake starts from zero.
     - Datasheet.
   * - R18
     - minor
     - The range replica was right only at 4 uA.
     - The replica takes one more leg of the Iout mirror, so the open plate follows vcap at every
       input.
     - ``review_rng_toggle`` at tt with 2, 4 and 6 uA DC: settles to 1 % within 0.75, 0.23 and 0.19 us
       of either change (3.0 us at 2 uA before). Met.
   * - R19
     - major
     - The lead zero left a shelf in the stopband: -9.7 dB at 5 MHz where a single pole at the same
       cutoff gives -15.2 dB, and two thirds of a 2 to 6 uA step within 0.1 us.
     - MF reads the capacitor plate below the lead resistor, and only the copies that feed the chains
       sit on vcap, so the lead acts inside the loop alone. C and the bank were re-centred for the
       forward chain's lag, which the output now shows.
     - ``first_order`` at the five corners: magnitude at or below a single pole of the same cutoff
       from fc to 10 fc (worst -0.002 dB), no overshoot, no part of the step ahead of the single pole.
       Met.
   * - R20
     - major
     - Every wake-up spiked: 23.8 uA on a 4 uA input at tt, and -16 uA at the supply ramp.
     - A wake-up flag per integrator keeps the output switch open and the offset return off, with
       2 uA floors on the x and z inputs, until MF's copy reaches the z input. It latches with no
       clock and is cleared by power-down. The next stage in the zero-state bench sits on the
       filter's rail.
     - ``wake_fast`` and ``wake_slow`` at the five corners: no overshoot (the peak is the final value),
       least output -0.005 to -0.011 uA. Wake times 2.13 to 2.85 us fast and 5.29 to 8.05 us slow
       (``signoff run`` after R28). Met, with the fast wake at ss_cold and ss_hot over its 2.5 us
       budget (in ``signoff/pending``).
   * - R21
     - major
     - No noise figure was stated.
     - The ``noise`` bench (``make noise``) and a datasheet section. The self-cascode tops of the
       three integrator mirrors are four times larger against their flicker noise.
     - ``noise`` at tt after R28: 6.48 pA/rtHz at 100 kHz (7.56 before R21, 6.86 before R28), 28.1 at
       1 kHz, 8.6 nA rms to 10 fc, 44.4 dB of dynamic range on the fast range. The four gm_core
       instances carry 51 % of the in-band noise, so the 4 pA/rtHz budget stays open in ``signoff/pending``.
   * - R22
     - minor
     - The fast range's tuning law was compressed.
     - No change to the law. The datasheet states the I0 range over which each cutoff follows
       sqrt(I0) within 10 %.
     - ``make record-tuning`` at tt: fast range 2.8 to 5.7 uA (transistors +14.4 % at 2 uA and -17.3 %
       at 8 uA), slow range 1 to 8 uA. The lag and the lead do not scale with I0.
   * - R23
     - critical
     - The plan's lag budget had no route, and the lag grows at the offset floor.
     - The lead moved into the feedback path (R19). The divider's 0.8 pF became 0.6 pF with a 15 kohm
       series resistor. Other attempts are in the design notes.
     - ``first_order``: feedback lag 50.9 ns at tt and 4 uA (54.9 ns before), 100.5 ns at Iin = 0 and
       47.2 ns at 6 uA, printed at every corner. After R28: 57.7 ns at tt and 4 uA, 118.8 ns at
       Iin = 0, 54.3 ns at 6 uA, and 48.9 to 68.9 ns at 4 uA over the five corners. The 40 ns budget
       stays open in ``signoff/pending``.
   * - R24
     - major
     - The second-order section's capacitors were sized for an ideal section.
     - CA, CB and B's leads were sized on the transistor section's ac at the five corners, not for
       the ideal section: CA 7.5 pF, CB 3.75 pF (design Q 0.71 with the leads), leads of about 25 and
       27 kohm. The attempts are in the design notes.
     - ``signoff run signoff/tavsqrtbiquad.toml``: -3 dB point 630 to 1307 kHz and 160 to 329 kHz,
       peaking 0.30 dB at most, 40.3 dB at ten times the cutoff at least. Met. The lag from each z
       port of the section has not been printed yet (listed in ``signoff/pending``).
   * - R25
     - major
     - The supply doubles in the second-order section.
     - The first-order filter keeps its supply at or under 190 uA at tt.
     - ``signoff run`` at tt: 187.4 uA for the first-order filter, and 368.9 uA for the section
       (``signoff run signoff/tavsqrtbiquad.toml``, against its 400 uA row and a budget of about
       380 uA). Met.
   * - R26
     - major
     - A bound of a few I0 on the divider output would clip specified signals.
     - No bound on q. The wake is held by the flag of R20 instead, which is open in normal operation.
     - ``first_order`` (2 to 6 uA step) and ``deep_modulation`` at tt read as before the flag. Met.
   * - R27
     - critical
     - One exported MF copy tied to two diodes splits in half, and an offset source in every
       integrator starves the lossless one.
     - The integrator takes its second z input from a port iz2 and exports two MF copies as single
       lvt units, one for each load. The offset source and its return are their own cell, placed once
       in the top. The first-order top ties one copy to iz2 and parks the other at zero drain voltage.
     - The section's function rows: DC gain 1.068 to 1.079 over the corners. Its dark bench: both
       states settle near 2.4 uA in the dark and never fall under 1.72 uA after the light goes off
       (``bq_dark`` at the five corners). The fault of the doubly tied copy
       (``tests/faults/bq_shared_copy.patch``) reads a DC gain of 2.46 at tt and is caught by
       ``bq_function_tt``. Met.
   * - R28
     - critical
     - The gain mismatch rows were out of their window again after the stage of R19 to R27:
       0.833..1.161 and 0.840..1.148 over the locked 30 samples, sigma 5.1 and 5.25 % over 60 samples
       with gm_core extracted.
     - gm_core resized for accuracy and redrawn. The isolator shunt and copy are three equal
       7.2/3.5 um units at a third of the old W/L in about the same area. The x-side shifter feeds the
       triode device M4 of each GM cell, where y is 6 uA against x = I0, so its ML1 is 1.26/9 um,
       ML2 four 0.84/6 um units (the ratio 1:4:4) and its two Ib sources 12.6/2.83 um. The shift now
       sits 6.3 mV above M3's Vth instead of 15.8 mV, which lowers M4's sensitivity to every error of
       that shifter. The divider capacitor is 0.74 pF, and C and the lead were re-centred
       (now 5.5 pF and 7.3 kohm, R34 and R29).
     - 60 samples at tt (``signoff sim ... ac --corner tt --samples 60``): sigma 3.42 and 3.25 %
       with gm_core extracted, 3.31 and 2.78 % on the schematic. Locked rows (30 samples, extracted):
       0.885..1.117 and 0.911..1.091, met. ``make sensitivity``: 2.85 % from the linear sum, 4.18 %
       before. The attempts and the shares are in the design notes (fifth round). With the input
       mirrors at 15/3 um (R34) and the wake flag's cell (R31) the same runs read 2.70 and 2.35 %
       extracted, 2.78 and 2.98 % on the schematic, and the locked rows 0.898..1.065 and
       0.939..1.065.
   * - R29
     - major
     - The integrator fixes C, the bank and the lead resistor, which the section needs apart.
     - The integrator takes C, the bank and both lead resistors as subcircuit parameters
       (``c_side``, ``lead_len``, ``bank_side``, ``bank_lead_len``), and the first-order top keeps its
       values. It also exports a copy of MF on the capacitor plate (``cpl``), so a next stage can be
       fed with no lead (R30).
     - The first-order rows in the results table, and the section's ac at every corner
       (``signoff run signoff/tavsqrtbiquad.toml``): CA and CB apart, and B's own and outer leads on
       two taps (``lead_len``, ``outer_lead_len``). Met.
   * - R30
     - major
     - The section's plan put a lead in its forward path and sized Q for a lag the leads remove.
     - A feeds B from its plate copy, with no lead. Leads sit only on B's two feedback exports, the
       longer on the outer loop's. CA, CB and the leads were sized on the section's own response over
       the five corners.
     - ``signoff run signoff/tavsqrtbiquad.toml``: 40.3 to 59.3 dB at ten times the cutoff (row
       34 dB), peaking 0.30 dB at most. From 1 ms of dark, the first 4 uA step settles to 1 % in 1.6
       to 2.6 us (``bq_dark``). Met.
   * - R31
     - major
     - The wake flag compares two currents meant to be equal, with about 55 nA of margin in the
       dark against about 17 nA of sigma.
     - The flag is its own cell. A quarter-size copy of MF on vcap is compared with 0.026 of the z
       input at its ``zref`` port plus an explicit offset of about 0.05 uA from nb, so it trips near
       0.6 to 0.7 of the final copy current in the dark and still has a threshold when ``zref`` is
       dark, as B's will be in the section.
     - ``wake_dark`` at the five corners: the flag sets 1.91 to 2.67 us after release, with a margin
       of 149 to 183 nA, and the first light step settles in 0.60 to 1.13 us. Over 30 samples at tt:
       mean 158.5 nA, sigma 35.1 nA, mean - 3 sigma +53.3 nA (``signoff sim ... wake_dark``).
   * - R32
     - major
     - The dark output can be negative on a part, and the pin only sinks.
     - The offset cell sinks about 0.48 uA more at the input than its return takes back, so the
       output carries a dark pedestal larger than three sigma of its spread. It costs the static
       gain at 6 uA about 6 % (1.068 to 1.079 over the corners).
     - ``dark`` at the five corners: 415 to 498 nA (``make input``). Over 30 samples at tt: mean
       404 nA, sigma 145 nA, mean - 3 sigma -30.5 nA, mean + 3 sigma 839 nA, so the budget is not
       met on these draws; before the wake flag's cell changed the draws the same pedestal gave
       mean 380 nA, sigma 103 nA and +72 nA. Rows ``function_tt`` and ``function`` in the results
       table. ``signoff/pending`` keeps the budget.
   * - R33
     - minor
     - The wake plot, the model card, the output's delay and the flag's description mislead a user.
     - The wake plot draws each trace from its own start (``scripts/plot_wake.py``, ``VECTOR@START``).
       ``make model-card`` copies the tt card that ``model/fit.py`` writes, with every parameter and a
       line saying where it comes from, to ``model/tavsqrtfilter_tt.spice`` and into the datasheet. The
       ac bench prints the output's group delay at fc/10 and at fc. The datasheet describes the wake
       flag as the latch it is, and its operation section names the runs of its lag and resistor.
     - ``make sim`` (``doc/wake_tt.png``), ``make model-card``, ``signoff sim ... ac``: at tt 238 and
       158 ns on the fast range, 753 and 420 ns on the slow range.
   * - R34
     - major
     - The cutoff falls at low light and the input pole is the main distortion, as the input
       diode carries only Iin.
     - Ioff is sunk at the input pin, so the input diode never carries less than Ioff plus the
       pedestal. The input mirrors are 15/3 um (W/L 5), which raises the input pole. A standing
       0.38 uA in both x inputs lowers the loop gain in the dark and offsets the chains' longer lag
       there. Lead and C re-centred (7.3 kohm, 5.5 pF with the plate copy of R29).
     - ``low_light`` (``make input``): from 0.2 to 6 uA the cutoff stays within +8.0 % (tt),
       +14.45 % (ss_cold) and +8.3 % (ff_hot) of its 4 uA value, and the dark gain is 0.985 to 0.987.
       ``thd`` -47.9 dB at worst and ``thd_stretch`` -45.80 dB at tt (``signoff run``), 0.20 dB short
       of the stretch row, which is printed and gates nothing.
   * - R35
     - critical
     - The section's operating point is not found by Newton or gmin stepping. Only source stepping
       or the transient fallback reach it, and the ac at a transient operating point reads 3 to 8 %
       low, so the section was out of CI and two mismatch samples gave no figure.
     - The wake flags were latches with no defined DC state, decided last on the gmin path, and B's
       flag switches A's loop (``xswa``) and B's floors when it flips. A wake window in the bias
       sets every flag and releases the bias gate once it ends, so an operating point has one flag
       state with no nodeset. The section's ac is one section a deck with one op before the ac and
       the transient operating point switched off.
     - ``bq_ac_fast`` and ``bq_ac_slow`` at the five corners and ``bq_ac_fast`` over 30 samples at
       tt: no transient operating point, 39 of the 40 ops by gmin stepping and one by source
       stepping. ``bq_stab`` at the five corners. The section's configuration runs in ``make test``.
       ``wake_window``: 17.3 to 30.0 us. Since R42 the runs no row makes (the slow range's samples
       at tt, 30 samples at ss_cold) find their op in all 90, and so does every corner crossing
       (``doc/crossings.rst``).
   * - R36
     - major
     - The dark pedestal costs the function rows' margin, and its window is not written.
     - Not built yet: the offset pair as one matched structure, or Ioff plus the pedestal smaller.
     - To be answered by ``dark`` over 30 samples and ``step`` at every corner. In
       ``signoff/pending``.
   * - R37
     - major
     - The section's fast wake misses 4 us at ss_hot with the switch on B's hold.
     - pb is driven by two more reference legs in the section's ``i0_pair`` (12 uA in all, the
       mirror ratio unchanged), and A's own-loop switch ``xswa`` by B's ``waking``, now an integrator
       port. Every deck that sets a nodeset reads each node back after its op.
     - ``bq_wake_fast`` at the five corners: 2.92 to 4.08 us, so the row is met. B's flag sets 2.36 us
       after release at ss_hot. The own row ``bq_wake_fast_budget`` (4 us) misses by 0.08 us at
       ss_hot and stands in ``signoff/pending``.
   * - R38
     - critical
     - One drawn integrator cannot serve the three sizings of C, bank and leads.
     - Not built yet: the integrator core drawn without them, each sizing its own leaf cell.
     - To be answered by the integrator's and the C cells' own configurations. In
       ``signoff/pending``.
   * - R39
     - major
     - Names that benches read would not survive the integrator's extraction.
     - Every nodeset node is read back after the op, and benches follow the integrator's ``waking``
       port. Reading currents through meters in bench-side tops is not built yet. The section's ac
       bench needs no nodeset since R35.
     - To be answered by the same rows met with the integrator extracted. In ``signoff/pending``.
   * - R40
     - major
     - A whole top's LVS refuses the load subcircuits that hold the junctions Magic does not extract.
     - Not built yet: each drawn cell signed off on its own extracted netlist with those junctions.
     - To be answered by LVS of each top whole and every row on the extracted tops. In
       ``signoff/pending``.
   * - R41
     - major
     - The stretch row is missed by 0.20 dB, and the input pole is no longer its main cause.
     - Not built yet: the standing x current's share cut, then the GM law's edges.
     - To be answered by ``thd64`` and ``thd`` at every corner. In ``signoff/pending``.
   * - R42
     - major
     - The dividers' x-side isolator loops carry the divider loop too: 24 to 36 deg.
     - A series NMOS behind each Miller capacitor; the divider adds 0.29 pF at m4.
     - ``stab`` (lit and dark) and ``bq_stab``: isolators 55.7 and 62.6 deg, every loop 55.0 and 55.3
       deg. ``ring``: decay 0.21 to 0.26.
