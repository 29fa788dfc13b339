Design review
=============

The plan was reviewed against the specification before design, by reading and hand
calculation, and eight faults were found. Each is fixed in the design and covered by a
test or a printed figure. Where the schematic showed the fix to be wrong or incomplete, the
design changed and the change is noted here and in ``design_notes.md``. Figures are from
the schematic, from ``signoff run signoff/etaclamp.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Standard devices put the self-biased LNA in weak inversion at ss, 1.62 V, 0 C, so
       the closed-loop pole falls to 20 to 50 MHz.
     - high
     - Low-Vth inverter (``nfet_01v8_lvt``, ``pfet_01v8_lvt``), sized for ``gm`` of 20 mS
       at ss, 1.62 V, 0 C. Measured 20.2 mS at ss, 29.9 mS at tt.
     - ``ac`` prints ``lna_current_ma``, ``lna_gm_ms``, ``lna_a0``, ``lna_vov_n_v`` and
       ``lna_vov_p_v`` at every corner; rows ``gain``, ``flatness``.
   * - F2
     - The level-shifted follower stack needs 1.64 V or more at ss, 1.62 V, 0 C, so the
       output pair starves.
     - high
     - AC-coupled output gates with replica DC bias, bodies tied to sources. Replica stack
       1.45 V at ss; smallest follower margin 156 mV at ss.
     - ``ac`` prints ``follower_margin_mv`` and ``follower_current_ma``; rows ``gain``,
       ``zout_low``, ``zout_high`` (stretch).
   * - F3
     - With the default diode (no capacitance) ``ac`` and ``noise`` pass falsely.
     - high
     - The pulser pair is the maker's model of a small-signal switching diode (0.87 pF),
       typed into ``tests/fixtures/fdll914b.lib`` with its citation.
     - ``ac`` and ``noise`` at every corner; ``make sweep-diode`` records gain and SNR for
       0 to 4 pF in ``doc/sweep_diode.txt`` (1.5 to 3.3 dB of gain a picofarad at tt, most at the low end).
   * - F4
     - The LNA's own ``Cgd`` and the clamps' reflected ``Cgd`` move the effective ``Cf``.
     - medium
     - ``Cf`` is a 53 fF MIM plus the inverter ``Cgd``. With the follower clamps of the
       second limiter, each clamp gate sits on 5 pF of decoupling, so the LNA output moves it
       by 0.0004 to 0.0007 of its own swing at 40 MHz. The limiter's whole load on the input
       is 0.43 to 0.50 pF, so what it can reflect into the feedback capacitance is under
       0.4 fF, against 243 to 300 fF of charge-gain capacitance. Closed.
     - ``op`` prints ``gate_n_gain`` and ``gate_p_gain`` at 40 MHz, ``limiter_cin`` the
       limiter's input capacitance and ``ac`` prints ``cf_eff_ff``, at every corner.
   * - F5
     - The limiter loop of three inversions oscillates while it holds, and the opposite
       clamp fires when the pulse ends.
     - high
     - Weak feedback gates that only hold, with trip points referenced to the LNA's idle
       output, a capacitive fast path from the input to each clamp gate, and clamp gates
       resting a diode drop inside their rails. Phase margin is 94.8 deg at worst (tt) over
       hold currents of 1 to 20 uA, and no clamp fires after the pulse at any corner.
     - ``loop`` at hold currents of 1, 2.5, 10 and 20 uA for each clamp (row
       ``limiter_stability``); ``pulse`` in both polarities prints
       ``clamp_firings_after_pulse`` (0 at every corner).
   * - F6
     - Feedback gates sized for speed sit partly on at idle and draw milliamperes.
     - medium
     - Each gate's idle device is biased from a diode of its own kind, so it carries a fixed
       small current at every corner. Gate idle current is 0.003 to 0.04 uA, and the gain
       from the LNA output to the clamp gates at 1 MHz is 0.09 at worst (ff).
     - ``ac`` prints ``gate_n_idle_ua``, ``gate_p_idle_ua``, ``clamp_n_idle_ua``,
       ``clamp_p_idle_ua``, ``gate_n_gain`` and ``gate_p_gain``; ``wake`` prints
       ``power_mw``.
   * - F7
     - Taking the amplitude slope in ``C_LIM = gamma * C_HV / 2`` sizes the clamps for
       half the current.
     - medium
     - ``(dVp/dt)max = 2 pi f Vpp`` = 25.1 V/ns, and the sizing script checks that
       ``gamma * C_HV / 2`` and ``alpha * 43.4 mA`` agree within 5%.
     - ``make tables`` (exits non-zero on a mismatch) and its tests in
       ``tests/test_sizing.py``; row ``clamp_low`` at ss.
   * - F8
     - A parked input fires a clamp at wake, and a one-cycle reading picks up the output's
       step into the DC block.
     - medium
     - A keeper holds the LNA output, and through ``Rf`` the input, at the trip point while
       disabled. ``wake`` reads the tone by I/Q over a Hann window with an inverted-tone
       second run.
     - Row ``wake`` at every corner; ``tests/test_measure.py`` checks the settle time of a
       synthetic tone on a 0.45 V, 100 ns exponential baseline.

Changes after the review
------------------------

Three changes came out of simulation in the first circuit: standard-Vth clamps, a
capacitive fast path from the input to each clamp gate, and feedback gates that take the
LNA output through capacitors. The review below showed that this limiter fails over the
specification's ranges, and it was replaced by follower clamps armed from replica rests,
with restore followers on the LNA output (``design_notes.md``, "The second limiter").

Review of the first circuit
---------------------------

The first circuit was then reviewed as built, with its shortest benches run at eleven
crossings of the specification's ranges and a pulse with enable low. A second review of the
plan added four cases. The limiter was redesigned after this review (``design_notes.md``,
"The second limiter"), and the figures in the fix column are from the schematic of the new
limiter, from the CI run of ``signoff run signoff/etaclamp.toml`` with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The fast path pumps each clamp gate past its rail and nanoamperes restore it, so at
       sf, 1.62 V, 0 C both clamps carry 41 to 53 uA 600 ns after the pulse and the echo is
       3.0 dB low.
     - high
     - The large clamps are followers whose gates rest on decoupled replica diodes, with no
       fast path, so nothing is pumped. Echo error 0.29 dB at worst over sf and fs at 1.62
       and 1.98 V, 0 and 85 C.
     - Rows ``recovery_range``, ``clamp_low_range`` and ``clamp_high_range`` (sf and fs at
       1.62 and 1.98 V, 0 and 85 C), ``clamp_n_released`` and ``clamp_p_released`` (at most
       2 uA at every corner), ``recovery_mismatch``.
   * - G2
     - ``settle_ns`` takes its final gain from the end of a record that has not settled.
     - high
     - The final gain is the chain's ``.ac`` gain at 40 MHz from the same deck run.
     - Row ``wake``; ``tests/test_measure.py`` and ``tests/test_posts.py`` read a tone that is
       still drifting when the record ends.
   * - G3
     - The limiter stability row never turns the p clamp on, so it reads 180 degrees.
     - high
     - ``loop`` sets each restore follower conducting at 1 to 100 uA through the DC of its
       probe source and fails a case where the follower carries under 80% of the hold
       current or the loop never reaches unity.
     - Row ``limiter_stability``.
   * - G4
     - The p clamp is switched by its fast-path capacitor, not by its feedback gate, and the
       datasheet's gamma leaves out the fast path.
     - medium
     - Not fixed as asked. The fast path is gone, and the large clamps turn on by themselves
       past a rail. Switching them from the LNA output as well was tried three times and
       not kept (``design_notes.md``). ``C_LIM`` in the datasheet counts every capacitance
       that the limiter puts on the input.
     - Listed in ``signoff/pending`` as ``limiter_technique``.
   * - G5
     - With enable low, leakage beats the keeper, and the parked input sits at 1.89 V at ff,
       1.98 V, 85 C.
     - medium
     - Parking switches on the LNA's inverter sources, standard-Vth power switches and a
       keeper PMOS of twice the width.
       Parked offset 0.12 V at worst (fs).
     - Row ``parked_levels`` at every corner.
   * - G6
     - A negative-first pulse soon after enable.
     - none
     - Checked, not a fault.
     - Rows ``frame_clamp_low`` and ``frame_clamp_high``, both polarities.
   * - G7
     - Smaller bench faults: the start-up ratio divides by its own settled current, post
       scripts repeat the decks' times, ``loop.py`` misses fatal errors and fixes the pad
       parasitic, and the control-code measurements have no known answer.
     - low
     - Start-up divides by a forced reference bias checked against 5 to 20 uA; the post
       scripts read the times that the decks print; ``loop.py`` fails on every ngspice
       failure and reads ``kappa`` and the wire loads; the SNR definition is in the datasheet.
     - ``tests/test_control_measures.py`` runs the SNR, output-impedance, power-down and
       start-up measurements on circuits with known answers; ``tests/test_posts.py``.
   * - G8
     - With enable low the clamps are held off, and a pulse drives the input to -0.87 V and
       vdd + 2.09 V.
     - high
     - The follower clamps stay armed while disabled. -0.40 V (sf) and vdd + 0.42 V (fs) at
       worst.
     - Rows ``clamp_low_disabled`` and ``clamp_high_disabled`` (``pulse_off``).
   * - P1
     - The clamp that carries 43 mA at the end of the pulse releases late, and the opposite
       clamp fires through a dead band of a few millivolts at the input.
     - high
     - The large clamps have no loop to release: each turns off as the input comes back
       inside its rail, and the restore followers are too weak to fire anything.
     - ``pulse`` prints ``clamp_firings_after_pulse`` (a clamp's current rising through 1 mA
       after the pulse), rows ``clamp_n_released`` and ``clamp_p_released``.
   * - P2
     - With only a header switch the disabled LNA pulls its input far below the trip point.
     - medium
     - Already handled by the footer switch.
     - Row ``parked_levels``.
   * - P3
     - The start-up ratio reads 1.0 for a bias that never starts.
     - high
     - Fixed as in G7.
     - Row ``startup``; ``tests/test_control_measures.py`` has a dead start that reads 0.
   * - P4
     - A signed echo error lets a receiver that lost gain pass.
     - medium
     - Already handled: ``echo_error_db`` is the larger magnitude over both polarities. The
       model's ``gain_error_db`` must be a magnitude too, and the model is not built yet.
     - ``tests/test_posts.py`` (pulse cases in both orders); ``model`` in
       ``signoff/pending``.

Review of the second limiter
----------------------------

The second limiter was reviewed in the same way, against the specification and the
changed circuit, with short schematic runs (``pulse``, ``pulse_off``, ``loop``, ``ac`` and
``powerdown`` at ss, ff and tt, a limiter-alone input-capacitance run, and a copy of
``pulse`` that saves the clamp terminals). Four faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The large clamps are not switched by feedback inverters on the LNA output. At ss the
       LNA output swings rail to rail in the pulse while the clamp gates move by under
       0.1 V. A follower clamp does not invert, so one more inverter in its loop makes the
       feedback positive.
     - high
     - Not fixed. Common-source clamps switched by inverters were tried three times
       (``design_notes.md``) and pumped, rang or latched.
     - ``limiter_technique`` in ``signoff/pending``.
   * - R2
     - The conducting clamp carries 43 mA with 1.94 to 2.37 V from drain to source and
       0.3 to 0.43 V of forward body bias, outside the 1.8 V devices' model range of 1.95 V
       and near their worst hot-carrier bias, for about 10 ns a pulse.
     - medium
     - Fixed. A drain cascode cost the clamp margin. Each clamp drain now reaches its rail
       through 15 to 20 ohm of poly, which takes the excess at the peak current, and the
       rests carry three times their current to hold the clamp levels against DIBL. The
       worst drain-source voltage is 1.91 V (``design_notes.md``, "The second limiter",
       8). The forward body bias of the source junction is unchanged.
     - ``release`` (``clamp_n_vds_max_v``, ``clamp_p_vds_max_v``), rows ``clamp_n_vds``,
       ``clamp_p_vds`` and their ``_range`` rows.
   * - R3
     - The replica rests draw 5.6 uA with enable low at ff, 85 C, against the 1 uA stretch
       row. With the R2 fix they draw three times as much.
     - medium
     - Not fixed. Each halving of the rest current moves the clamp levels about 30 mV
       out and the clamp drain-source voltage up, and the p side has 83 mV left at ss,
       85 C.
     - Stretch row ``powerdown_current``.
   * - R4
     - The release rows read clamps that are fully off after the pulse, so the current left
       on the input is not seen. It holds the LNA output 0.13 V off at the echo at ss.
     - low
     - ``pulse`` also prints ``lna_offset_600ns_mv``, the LNA output at the echo start
       against its level before the pulse. The restore followers were widened and their
       series poly cut to 2.1 kohm, so that ``loop`` finds every hold current from 1 to
       100 uA with its follower conducting at every corner.
     - ``pulse`` (``lna_offset_600ns_mv``), row ``limiter_stability``.

Review of the clamp drain poly
------------------------------

The drain poly of R2 was reviewed in the same way, from the schematics, the layout script
and the PDK's technology files, with short schematic runs of ``release`` and ``pulse`` and a
copy of the schematic core with the drawn metal lumped in as resistors (3 ohm on the input
path, 7.5 ohm and 5 ohm in series with the n and p drain poly, estimated from the drawn
widths and lengths and the sheet resistances of metal 2 and metal 3). Two faults were
found. The worst drain-source voltage, the clamp's saturation at the peak, its turn-on,
the resistor's heating over a pulse and a pulse train, the via counts, the clamps' leakage
at rest and the source body bias showed no fault.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R5
     - The 43 mA of the conducting clamp reaches it through about 3 ohm of metal: the 1 um
       metal 3 input lane, about 45 um from the port label to each clamp, and the 1 um
       metal 2 input bus along the fingers. Signoff extracts the core with capacitance
       only, so no bench sees it. With the lumped metal, the ``in`` port reaches vdd +
       0.56 V at ss, 1.62 V, 85 C, over the 0.5 V limit, and -0.495 V on the low side,
       while the clamp source stays at vdd + 0.43 V. A ``pulse`` run on the core extracted
       with wire resistance (a scratch configuration with ``parasitics = "rc"``, ss,
       1.62 V, 85 C) puts the port at -0.57 V and vdd + 0.68 V.
     - high
     - Fixed with T1 below.
     - Rows ``core_clamp_low`` and ``core_clamp_high`` in ``signoff/etaclamp_core.toml``.
   * - R6
     - The drain poly's wiring is 1 um metal 2 (about 7.5 ohm on the n side and 5 ohm on the
       p side), which adds to the poly and raises the clamp levels by 15 to 18 mV at ss,
       85 C through DIBL. It carries 43 mA per um at the peak, against the PDK's metal 2
       ratings of 2.8 mA/um average and 6.1 mA/um rms. The specification gives no pulse
       rate, so the electromigration check cannot be decided, and the PDK gives no
       current rule for ``res_high_po``.
     - medium
     - Fixed with T1 below. The drain wiring is now 3 um of metal 2 to 4 along the bus and
       3 um of metal 2 to the rail lane, and the datasheet states the pulse rate that it
       carries.
     - ``release`` prints ``pulse_rate_n_khz`` and ``pulse_rate_p_khz``; rows
       ``core_clamp_low`` and ``core_clamp_high``.

Review of the drawn core and the limiter technique
--------------------------------------------------

The landed design was then read as built, with the core extracted with wire resistance and
the limiter's technique worked by hand against the landed runs. Three faults are kept here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Fault
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The clamp current crosses the drawn input metal. Each clamp's 43 mA reached it
       through 4.6 ohm (n) and 5.6 ohm (p) of input metal and left through 7.8 ohm of
       supply wiring on the n side, so with the core extracted with wire resistance the
       ``in`` port reached -0.570 V and vdd + 0.683 V at ss, 1.62 V, 85 C (``core_clamp``),
       against -0.357 V and vdd + 0.417 V with capacitance only.
     - high
     - An 8 um input lane of metal 2 to 4, 3 um clamp buses under metal 3 and 4, 3 um rail
       stubs, 3.5 um gate feeds from the rests, 5 um fingers on the n clamp and a p replica
       half as wide (``design_notes.md``, "Clamp current on the drawn metal"). The port
       now reaches -0.439 V (sf) and vdd + 0.450 V (ss, 85 C). The metal carries the pulse
       at up to 25.6 MHz of pulse rate. The drain poly carries 1.25 mA/um at the peak, over
       the 0.5 mA/um to which the kit states its resistor model valid, and the kit rates
       no average or rms current for it. That part is open.
     - Rows ``core_clamp_low`` and ``core_clamp_high`` at five corners of
       ``signoff/etaclamp_core.toml`` (``parasitics = "rc"``); ``release`` prints
       ``pulse_rate_n_khz``, ``pulse_rate_p_khz`` and ``drain_poly_peak_ma_per_um``;
       ``review_drain_poly_current`` in ``signoff/pending``.
   * - T2
     - In the pulse the follower's n gate, coupled from the rail-to-rail LNA output, rose
       0.75 to 1.03 V above the supply.
     - high
     - The pass device ``xpass`` limits what reaches it. Now 0.61 V at worst.
     - ``stress``, rows ``node_high`` and ``node_high_range``.
   * - T3
     - Large clamps switched only by feedback inverters that sense the LNA output cannot
       hold this pulse in SKY130. The unclamped input passes a limit 285 to 330 ps after
       the pulse starts, and full clamp drive through the LNA, an inverter and a 0.5 pF
       clamp gate comes 200 to 315 ps after it, up to 25 ps too late at ss, sf and fs. A
       hold at 43 mA has about 500 times too much loop gain, and the release of a
       common-source clamp fires the opposite one.
     - medium
     - None that keeps the clamp rows. The follower clamps armed from replica rests stay.
       Their cost against a common-source pair is about 0.3 pF more on the input and the
       rests' current while disabled.
     - ``limiter_technique`` in ``signoff/pending``, with the analysis in
       ``design_notes.md``, "Why the specified limiter is out of reach".
