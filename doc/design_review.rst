Design review
=============

The reeftx architecture was reviewed before design work against the specification alone. Each
finding below was shown with a failing case, the architecture was fixed before the first circuit,
and each fix is covered by a bench row or a run. Cases S1 and S2 came from a second reading of the
architecture and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Counting whole zero-crossing cycles per bit cannot tell 21 from 22. The antenna lags the
       reference by 2.4 to 3.0 ns, so a reference-aligned window after a tone change holds about
       21.06 or 21.94 cycles, and a correct transmitter showed 6 false errors in 20 PRBS7 bits.
     - serious
     - Each bit is decided by its mean rising zero-crossing period from ref + 10 ns to
       ref + 45 ns against 2.326 ns.
     - ``fsk`` bench (rows ``function_typical`` and ``function``), and the demodulator tests in
       ``tests/test_fsk.py`` (21- and 22-cycle bits in both orders, a crossing on the window
       edge, a too-short and a missing record)
   * - R2
     - With unit R_on = R_E/15 the code span from 1 to 15 is 6.6 to 7.0 dB, inside the error of
       either estimate.
     - serious
     - Unit R_on is 1.5 R_E, so code 15 gives R_E/10 and the span is about 8 dB.
     - ``codes`` bench, rows ``code_span`` and ``code_monotonic``
   * - R3
     - With three inversions in the carrier buffer, a carrier resting low holds every enabled gate
       high, and the choke current then drives the drain to about 21 V at release.
     - serious
     - The buffer is non-inverting and its bias sits below the first stage's trip point, so a
       missing carrier leaves the gates low at any code. A carrier that stops while high is left
       to an operating rule (sequencer enabled after lock, code ramped to 0 before the
       synthesizers stop).
     - ``startup`` bench, second case (carriers 500 ns late at code 15), row
       ``gates_without_carrier``. The stopped-carrier drain peak is not built yet and is listed in
       ``signoff/pending``.
   * - R4
     - A code step from the sequencer lands inside the carrier's high half and cuts a gate pulse
       to 18 to 31 % of a period.
     - serious
     - Each predriver unit enables its NAND through a latch that is transparent only while the
       carrier is low, so a step takes effect at the next rising edge.
     - ``codes`` bench, row ``code_step_pulse`` (the code steps every 70 ns, so the steps fall at
       every carrier phase)
   * - R5
     - The tone-settling row depends on which crossing counts as the first. An ideal drain
       fundamental through the network gives under 0.7 % on the third period but 2 to 3 % on the
       second.
     - serious
     - R_E came down from 700 to 500 ohm, and the count is defined: cycles are counted from the
       first rising zero crossing of the antenna after the reference rising edge at the source,
       and the third cycle runs from the third to the fourth crossing.
     - ``edge`` bench at every corner, both directions (row ``tone_settle``), and
       ``tests/test_edge.py``
   * - R6
     - C1 and C2 came from the infinite-choke equations, so C1 was 22 % off with a choke of
       10 R_E and the drain swung below ground before turn-on.
     - minor
     - Finite-choke values (C1 199 fF, C2 184 fF at R_E = 500 ohm). R_E includes the tank loss,
       and the choke has a parallel loss resistor and 1 ohm of DC resistance.
     - ``pa`` bench figures ``drain_turn_on_v`` and ``drain_min_v``, and row ``drain_peak``
   * - R7
     - The inverting buffer made "both carriers high" the wrong half cycle, so the select raced
       the latch closing.
     - minor
     - Four inverting stages, so the buffer is non-inverting.
     - ``edge`` bench, rows ``gate_pulse`` and ``gate_pulse_mismatch``
   * - R8
     - Predriver chains of different depth skew the bits. A unit 50 ps late costs about 1 % of
       the output power, the size of the top code steps.
     - minor
     - 15 identical unit chains grouped 1, 2, 4 and 8.
     - ``codes`` bench, row ``gate_skew`` (at most 20 ps)
   * - R9
     - Carrier skew above about 170 ps shortens the pulse at a data edge below 40 %, and the
       select deadline was misstated.
     - minor
     - The deadline is the earlier carrier fall at the mux less the latch and select-driver
       delay. The edge rows are also run with the 440 MHz carrier 150 ps early and late.
     - rows ``select_margin_skew`` and ``gate_pulse_skew``
   * - R10
     - About 74 CPU-minutes for one configuration.
     - minor
     - ``edge`` runs 175 ns, ``codes`` is one run stepping every 70 ns, ``startup`` ends
       400 ns after the late carriers start.
     - CI run time, printed by ``.ci/run``
   * - S1
     - The 0.2 ns select margin was never measured, so every edge row passed with a margin of
       86 ps at ss_hot. With the 440 MHz carrier leading by 150 ps, a 440 to 420 change then
       gives pulses of about 4 %.
     - serious
     - The ``edge`` bench measures the time from the select settled (90 % of its swing) to the
       earlier carrier fall at the mux input, and rows hold it at 0.2 ns or more.
     - rows ``select_margin`` (every corner), ``select_margin_mismatch`` (ten samples) and
       ``select_margin_skew``, and ``tests/test_edge.py``
   * - S2
     - Nothing tells the SoC when the ramp-down has ended. An SoC that stops the synthesizers
       5 us after disable leaves the code near 9, and a carrier that stops high then overstresses
       the drain.
     - serious
     - The power-ramp sequencer gets an ``active`` output, high from enable until one reference
       period after the code reaches 0. The SoC keeps the reference and both carriers running
       while it is high.
     - ``sequencer`` bench, row ``logic_bench`` (``benches/power_ramp_tb.sv``: ``active`` one
       edge after enable or a non-zero code, and low one period after the code reaches 0, through
       whole ramps, reversals, a mid-ramp target change, one-cycle enable pulses and a reset at
       code 15), row ``logic_reset`` (``active`` and ``code`` known and low after reset), and
       ``make stopped_carrier`` for the drain peak that the rule avoids
   * - S3
     - A code that reaches the predriver late in the carrier's low half is written into the unit
       latches after the carrier has risen, because they close only when ``clk_b`` falls. The
       ``codes`` bench at tt measured a 35.2 % gate pulse at the 7 to 8 step.
     - serious
     - Each code bit passes a master latch, transparent while the carrier is high, ahead of the
       unit latches, so the pair takes the code on the carrier's falling edge and the unit
       latches see it settle half a period before the next rising edge.
     - ``codes`` bench, row ``code_step_pulse`` (steps at every carrier phase), and ``codestep``
       bench, row ``code_step_arrival`` (steps 0.3, 0.6 and 0.9 ns after the reference edge at
       every corner)

Case S3 was found by the ``codes`` bench rather than by a reading of the architecture. Its fix was read
again in the second review below (D2, D8).

The architecture also said that the mismatch row runs at every corner. ``signoff`` runs a row with
samples and no corners at the typical corner only, so it is ten runs of ``edge`` at tt.

Second review
-------------

The first cut was read again with its netlists, waveforms and CI run, together with the plan for
layout, model and sequencer. Each finding below has its test or run. Findings D2 and D3 led to a
design change of their own (the damping switch in ``soft_cap``), which was found by the ``clear``
bench rather than by a reading, and has not had a review of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The code sweep read the 14 to 15 step as +0.004 dB, where steady runs give +0.098 dB
       (420 MHz) and +0.077 dB (440 MHz). Each code was measured on short spans just after tone
       changes, before the envelope had settled.
     - serious
     - Each code is held for one bit of each tone, and measured on the last 24 to 27 ns of each
       bit, 25 ns after the later of the tone change and the code step. The steps still sweep one
       carrier period of arrival times.
     - ``codes`` bench (rows ``code_monotonic`` and ``code_span``), ``tests/test_codes.py``, and
       the agreement run in the design notes
   * - D2
     - The predriver's master latches have no reset, so the first carrier cycle after power-up
       can fire at any code.
     - serious
     - Input ``en``. While it is low the masters are cleared at once and their clock is held off,
       and the unit latches are cleared through a 3 ns RC delay.
     - ``enable`` bench at every corner, masters forced set for the operating point (rows
       ``gates_while_disabled`` and ``gates_at_enable``). A scratch copy without the master
       clears also passed, because the delayed unit clear covers power-up; the master clears are
       exercised by the ``clear`` bench
   * - D3
     - A reset during transmission can stop the carrier with the gates high.
     - serious
     - ``en`` low clears the predriver (D2). The ``clear`` bench then found that stopping the
       switch at code 15 rings the drain to 2.26 V at tt (420 MHz), whether or not the last pulse
       is cut, so a 1 pF MIM is switched onto the drain while ``en`` is low.
     - ``clear`` bench at every corner on both tones (rows ``clear_drain_peak`` and
       ``gates_after_clear``)
   * - D4
     - Slices with one predriver unit above each switch unit cannot pass LVS against four shared
       gate nets.
     - serious
     - Fifteen gate nets, one per unit (g0_0 to g3_7), in the predriver, the switch array and
       ``reeftx_core``. The benches probe the first unit of each bit.
     - LVS of ``predriver`` and ``switch_array`` in their own configurations, ``codes`` row
       ``gate_skew``
   * - D5
     - CI time grows once the rows run extracted.
     - serious
     - Each deck's time per simulated ns on the extracted netlists is recorded in the design
       notes, from the wall time of each run in CI (one thread a run, eight runs on eight cores).
     - CI run time, printed by ``.ci/run`` (2934 s for commit 2ea8335, over the 30-minute aim;
       2016 s for commit dfddf2f, with the model, the sequencer, its flow and four faults added,
       and 2002 s for commit 53fc0eb, on a less loaded machine)
   * - D6
     - The stretch efficiency is missed by 7 points at ss_hot.
     - minor
     - Unit width and soft cap chosen from a trade run, recorded in the design notes.
     - row ``efficiency_stretch`` (printed), ``total_power``, ``code_span``
   * - D7
     - Block figures came from decks outside the repository.
     - minor
     - One block bench per leaf cell: ``buffer_block``, ``buffer_idle``, ``select_block``,
       ``driver_block``, ``switch_block`` and ``cap_block``.
     - the drawn cells' own rows, the crossings run (``make crossings``), and the README's cell
       table
   * - D8
     - The sequencer's code can reach the masters near the carrier's fall.
     - minor
     - The flow holds the sequencer's code pins between 0.3 and 1.5 ns after the reference edge
       at the core, at its slow and fast corners with a 5 % derate. The ``codestep`` bench steps
       7 to 8 and back on both tones at 0.3, 0.9 and 1.5 ns at every corner and counts the
       carrier cycles at neither code, which the pulse row alone does not see. A sweep of the
       arrival from 0.3 to 2.0 ns placed the masters' closing at 1.7 to 2.0 ns, by corner.
     - ``flow`` bench, rows ``flow_setup``, ``flow_hold``, ``code_arrival_early`` and
       ``code_arrival_late``; ``codestep`` rows ``code_step_arrival`` and ``code_step_stray``;
       ``tests/test_codestep.py``; the sweep in the design notes under Code arrival window
   * - D9
     - The start-up figure is mostly the bench's own 400 ns carrier delay.
     - minor
     - ``startup`` also prints ``settle_from_carrier_ns``, from the later of the ramp end and the
       carrier start.
     - ``startup`` bench, ``tests/test_startup.py``
   * - D10
     - End dummies, the switch array's drain capacitance and the strap resistance must be stated.
     - minor
     - Dummies have every terminal at vss. ``switch_block`` prints the drain capacitance at each
       corner. One resistance-and-capacitance extraction of the switch array at ss_hot is recorded
       in the design notes.
     - ``switch_array`` configuration, design notes

With the three cells extracted, the ``code_step_arrival`` row of case S3 was first missed at ss_hot
and ss_cold, while the same case on the schematics passed. The units' clock rose too late and a
written 1 reached the latch too slowly; the design notes record the waveform, the attempt that did
not work and the repair (a stronger clock inverter and a shorter keeper pfet), after which the row
is met at every corner.

Third review
------------

The drawn design (commit bb01943 and its clean-clone CI run) was read again together with the
plan for the next stage. Each finding below has its test or run. The fixes of E1 and T1 are only
partly met. The lean predriver was designed and drawn twice (commits 5fe936c and 13760d6, kept in
the history), its third version, with a head whose latch clocks switch only at a code step
(design notes under Retimed head), took 908 fJ a cycle at tt, and its fourth, with NOR units and
no output inverters (design notes under NOR units), takes 657.5 fJ against the former
predriver's 1104 fJ, with every code-step row met at every corner and the pulse bound holding the
stopped-high drain peak under 1.8 V. The figures below are from the clean-clone ``.ci/run`` of
commit f0e54be.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - A carrier that stops while ``en`` is high drives the drain to 5.0 to 6.2 V (stopped high)
       or about 2.2 V (stopped low).
     - serious
     - Partly. A pulse bound in the predriver's head (a res_high_po and pfet-gate timer, 2.22 ns at
       ff_cold to 3.52 ns at ss_hot) ends a long gate pulse and turns on the drain damping, and the
       stopped-high drain peak is 1.31 to 1.51 V at the four corners. A planted fault that cuts the
       bound from the trunk's NAND3 takes it to 5.02 to 5.50 V. For a stop in the low half (2.18 to
       2.75 V), three damping attempts are recorded (a drain-level detector, a timer on the other carrier,
       a clamp); the best, the detector, reached 1.77 V at tt and 1.81 V at ff_cold on the
       schematic soft cap and was not drawn. The clear on loss of lock comes with the
       synthesizers.
     - ``stop`` bench, rows ``stop_high_drain_peak`` (met) and ``stop_low_drain_peak`` (pending)
       at every corner, ``pulse_after_restart`` (pending); fault ``pulse_bound_cut``; ``make carrier_slide``; design notes under
       Stopped carrier and Damping a stop in the low half
   * - E2
     - The predriver takes 475 uW of 834 uW, 221 uW of it with every unit cleared.
     - serious
     - The carrier buffers' bias is off while ``en`` is low, so a disabled core draws about 2 uW
       from ``vdd``, while the carrier sources still drive the coupling capacitors into the clamped
       buffer inputs (datasheet, Standby).
       The lean predriver retimes the code once a step in the head, and each unit is a NOR of the
       inverted trunk (gated by ``en`` and the bound) and its inverted bit. It takes 657.5 fJ a
       cycle at code 15, drawn (about 283 uW), and the core 0.637 mW, with the narrower carrier
       buffers and a tone select whose latch enable switches only at a change of tone.
     - rows ``standby_power`` and ``total_power_lean``; the lean predriver's ``driver_block``
       energies in the design notes
   * - E5
     - The benches feed the core from an ideal ground and a stiff supply, and the core has no
       decoupling.
     - serious
     - The fixture feeds ``vdd`` and ``vss`` through 1 nH bond wires and 50 fF pads, and a drawn
       31 pF decap of stacked MIM capacitors, damped by a metal resistor to a Q of 0.6 to 1.3 over
       the corners, puts the supply resonance at 600 to 680 MHz, between the tones and their second
       harmonics. Without it the core supply moved by 101 mV; with it, 9.6 mV at tt.
     - every row of ``signoff/reeftx.toml`` on the new fixture; row ``supply_ripple`` (``fsk``);
       ``signoff/decap.toml`` with its own row
   * - T1
     - A missing-edge detector cannot damp a stop in the low half in time.
     - serious
     - Three attempts recorded (above, E1); the row stays pending with its best figure.
     - ``stop`` bench, row ``stop_low_drain_peak``
   * - T3
     - The lean predriver's budget did not add up.
     - serious
     - Budget 300 uW for the predriver and 650 uW for the core. The lean schematic missed it
       (851 fJ, about 366 uW), drawn it took 1198 fJ, and with the retimed head 908 fJ (about
       391 uW) and 0.772 mW for the core. With NOR units it takes 657.5 fJ (about 283 uW) and the
       core 0.637 mW, so both budgets are met at tt.
     - row ``total_power_lean``; ``driver_block`` energy at code 15, code 1 and ``en`` low on the
       lean predriver
   * - L1
     - The code window was tested with the carriers 50 ps after the reference only, while the
       datasheet allowed 1 ns either way.
     - minor
     - The datasheet now allows 0 to 0.2 ns, the synthesizers' target, and two code-step rows
       each run the latest carriers against the earliest code and the earliest carriers against
       the latest code.
     - rows ``code_step_arrival_late_carriers``, ``code_step_stray_late_carriers``,
       ``code_step_arrival_early_carriers`` and ``code_step_stray_early_carriers``
   * - L2
     - The coupling capacitors take power from the carrier sources that no figure states.
     - minor
     - ``fsk`` prints the carrier sources' power, and the datasheet states it.
     - ``fsk`` figure ``carrier_source_uw``
   * - L3
     - The skew window let the drain pass 1.8 V at ff_cold, the standby figure left out the
       carrier pins, and the carrier waveform was unstated.
     - serious
     - The datasheet states each condition and failing case.
     - pending row ``skew_window_drain_peak``
