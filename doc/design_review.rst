Design review of the Katri plan
===============================

The plan was reviewed before design work: concrete cases were worked through it, and only
faults that a case could show were kept. A second reading of the plan added cases R1 and R2.
The table keeps each failing case, its severity, what was done about it, and the test or run
that covers it now. A run named as not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Charge on C_X when the pulse starts is scaled by (4-m)/4 while m = 0 keeps it whole. The
       injection of S_bot at the freeze and the charge drawn by the floating bottom plate's
       parasitic lengthen the first fine step by 0.2 to 0.4 LSB.
     - blocker
     - S_bot is a minimum-width switch with a half-size dummy. A start comparator on a low ladder
       tap shortens every pulse by about k_s tau', which cancels the pattern.
     - ``fine`` (step pattern at 16 coarse codes) and ``core_nhold`` (n+1 tap held at n, the four
       m must give one level)
   * - 2
     - An update swap and a refresh swap were different charge events, and the refresh swap was
       make-before-break, so the first refresh after an update stepped VOUT by 1 to 2 LSB.
     - blocker
     - The old driver of H opens before S_outX closes, on the same clock edge (cycle 32): the
       core's driver interlock breaks it before the make. On an update TRK opens earlier, at
       cycle 23, and H keeps V_REF(n) until the swap (see below). TRK is a copy of S_out's H-side
       device with a half-size dummy on H.
     - ``hold``, started by an update to code 513 (m = 1). ``seq`` checks that no output switch
       closes while TRK or the other output switch stays closed into the next cycle
   * - 3
     - The start comparator saw a logic edge and the threshold comparators slow ramps, so their
       delays differed by about 4 ns.
     - major
     - The start comparator now sits on the replica's ramp. katri_cmp is a preamplifier that does
       not saturate, with a delay target within 1 ns over 1.5 to 10 mV/ns.
     - ``pulsegen`` (widths against tau' ln(4/(4-m))) and ``cmp`` (delay at 1.6 and 10 mV/ns)
   * - 4
     - The precharge residual after a full-scale update was about 0.15 LSB in 20 cycles.
     - major
     - The precharge is 24 cycles, and the swap moves to cycle 31 (1.94 us after the strobe).
     - ``settle`` (full-scale steps both ways) and ``hold``
   * - 5
     - The pulse latch had no reset but the chosen comparator. An update preempting a refresh
       mid-pulse, PD during a pulse, or power-on could leave S_bot closed.
     - major
     - arm from the sequencer clears the latch and the replica asynchronously. It is high only in
       the pulse window and low on restart, PD and reset.
     - ``func`` with an update at cycle 27 of a conversion and PD at cycle 27; ``seq`` checks arm
   * - 6
     - An update during wake-up restarted the conversion with half its precharge inside the
       start-up, leaving 2.5 LSB at 4 us. READY rose before VOUT was within 1 LSB.
     - major
     - The first precharge ends no earlier than 32 cycles after the release and 24 cycles after
       the latest update. Updates during power-down are kept. READY rises 12 cycles after the swap.
     - ``wake`` from 0 V, then with updates at cycles 1, 4 and 8 after release; ``seq``
   * - 7
     - CI needed about 570 CPU-minutes with the whole string in every fine run.
     - major
     - Benches are sized by count, and their CPU times at ss_cold are recorded in the README. The
       fine bench keeps the real string and matrix (see R2), so its time is what we accept.
     - CPU time of ``fine`` and ``func`` at ss_cold, README
   * - 8
     - The string's segment sigma left out the contact-head mismatch: 0.71 % rather than 0.5 %.
     - major
     - Segments of w 6.5 um and l 6 um.
     - 30-sample operating point of the string, not built yet
   * - 9
     - The hold budget summed to the limit before the precharge residual and the TRK overlap.
     - major
     - Fixes 2 and 4.
     - as 2 and 4
   * - 10
     - Rewriting the held code sent VOUT to the coarse level and back, and writes every 1.5 us
       starved the swap.
     - minor
     - A write of the code already accepted starts nothing. Later updates restart the conversion
       (see R1), so a stream of writes faster than one conversion keeps VOUT on the tracked coarse
       level until the last write is converted.
     - ``seq``
   * - 11
     - The logic was budgeted at 15 uA, about half of what its flip-flops draw at 16 MHz.
     - minor
     - Logic budget of 35 uA.
     - ``current`` prints VDDD's current on its own
   * - R1
     - An update at cycle 24 of another update's conversion waited for that swap, so its own swap
       came 39 cycles after its strobe and the full-scale step missed 2.5 us.
     - major
     - An update restarts any conversion, update or refresh, at any cycle before its swap.
     - ``settle`` with second strobes at cycles 26 and 28 of a conversion; ``seq``
   * - R2
     - A row change in the tap matrix at cycle 24 disturbs the string while the fine step is
       timed, and no accuracy bench contained the real string and matrix.
     - major
     - The ``fine`` bench runs the real string and matrix, with coarse codes at row boundaries
       (15, 63, 111, 127, 191, 223).
     - ``fine``

Review of the first cut
-----------------------

The first cut was read as at a design review and its CI was run in a clean clone, and the
revised plan was read again by hand calculation. Cases W1 to W10 came out of it. Figures named
here are in the README's results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - On an update TRK joined H to C_X at cycle 1 while C_X still held an older code: VOUT
       dipped 0.11 V from 511 to 512 and jumped about 0.3 V from 1023 to 0, for about 200 ns.
     - major
     - The old S_out holds H until cycle 8, then TRK joins H to vb, never to X
       (``rtl/katri_seq.sv``, ``xschem/katri_core.sch``). The output buffer no longer overshoots
       a large step (``doc/failures/katri_obuf-slew-overshoot.md``).
     - own row ``update_band`` on the ``update`` bench at every corner: writes 1020, 0, 8 and
       0, 1023, 0, 512 in a row, an update during a refresh, a stream every 28 cycles that lands
       in the pulse window, a stream every 6 cycles
   * - W2
     - VOUT overshot on wake: 1.3 V on a wake to code 902, 0.6 V on the power-up to code 0.
     - major
     - H clamp to VSSA (W7), and the output buffer's output nfet held on in power-down
       (``doc/failures/katri_obuf-start-up-spike.md``).
     - own row ``wake_overshoot`` on the ``wake`` bench at every corner, with a power-up to code 0
       and wakes to 0 and 1020
   * - W3
     - CI took 86 minutes and the extracted core and model would pass the 120-minute limit.
     - major
     - ``fine`` in four parts by the locked parameter part, ``set xtrtol=6`` (checked on one
       part at tt against no xtrtol), hold at three corners, shorter settle and wake windows,
       tap selects from the bridge, input pins driven straight in the d_cosim benches. CI took
       25.2 minutes (clean-clone run of 3e13a41).
     - CI wall time and CPU-seconds per simulated microsecond in the README's CI note
   * - W4
     - The break before the make of every swap rests on the core's driver interlock, which no
       transistor bench showed.
     - minor
     - none needed in the design
     - own row ``interlock_gap`` on the ``core_swap`` block bench at every corner: wake, refresh
       and update handovers of S_outA, S_outB, TRK and the H clamp
   * - W5
     - Tracking X from cycle 14 puts H's old charge on C_X with too little time left, and VOUT
       leaves the band on writes 1020, 0, 8.
     - major
     - H never meets X or C_X before the swap; it tracks vb.
     - ``update_band``; ``hold``, ``hold_m0`` and ``hold_m3``, each started by an update
   * - W6
     - Tracking vb from cycle 0 lets C_X's precharge current pull vb toward the older code.
     - major
     - TRK joins H to vb at cycle 8. A restart past cycle 8 hands H back to the holding
       capacitor (or the clamp) until its cycle 8, because the string buffer dips on the new
       taps (``doc/failures/katri_seq-restart-track-dip.md``).
     - ``update_band``; ``stab_sbuf`` with H, TRK and a second obuf input on vb
   * - W7
     - Neither tracking option drove H during wake-up.
     - major
     - Clamp MHL on H through power-down and reset, released on the edge where TRK first takes
       H; the first conversion after a release tracks like an update.
     - ``wake_overshoot``; ``seq`` checks the clamp and that H is driven outside cycles 23 to 32
   * - W8
     - A planted replica fault cannot move agree once the core is extracted.
     - major
     - The fault moves to katri_ladder, which stays schematic and which the model reads.
     - fault ``ladder_unit`` (R16 left out, ``tests/faults/ladder_unit.patch``) on the own row
       ``dnl_nominal`` (model bench without mismatch, at most 0.27 LSB): 0.290 to 0.297 LSB with
       the fault against 0.138 to 0.203 LSB without, at every corner (clean-clone run of
       c0f301a; ``doc/model.md``)
   * - W9
     - agree on the whole circuit would cost as much as fine again.
     - major
     - agree runs the core-level chain without the sequencer's cosim or the output buffer.
     - ``agree`` bench (``doc/agree.md``). It now runs only each conversion's window of the
       chain, as fine does, at reltol 1e-4 and a 2 ns largest step: 196 to 280 CPU-s a run with
       the model's deck in the clean-clone run of c0f301a (README, CI note). At the default
       reltol of 1e-3 a held level of the chain lay up to 100 uV off (``doc/agree.md``)
   * - W10
     - Letting every update restart the conversion could leave H undriven under a stream of
       writes.
     - minor
     - VOUT holds the old code until cycle 8 and H is driven outside cycles 23 to 32, restarts
       included.
     - ``update_band`` on the update cases of the settle deck, streams every 6 and every 28
       cycles followed by a pause; ``seq``

Departures from the plan
------------------------

- An update restarts any conversion at any cycle before its swap (R1), where the plan let a
  second update restart only before cycle 24. A stream of writes faster than one conversion
  keeps VOUT on the tracked coarse level until the last one is converted.
- The new S_out closes at cycle 32, one cycle after S_bot. On a refresh the old S_out opens on
  that same edge, the core's driver interlock making the break before the make, rather than a
  cycle before the swap. With H left floating from cycle 30, TRK let the channel charge of
  S_topX through to H, and the obuf's input then pulled the floating H further: VOUT stepped by
  tens of mV at every swap.
- On an update TRK opens at cycle 23, not 30, so H keeps V_REF(n) until the swap. Had H followed
  X to V_REF(n+1), the obuf input capacitance on H would share charge from a level up to 3 mV
  away at the swap, which no refresh swap does, and the first refresh after every update would
  step VOUT by 0.8 LSB (``doc/failures/katri_seq-swap-glitch.md``). VOUT follows the coarse
  level from cycle 0 to 23 as the plan has it.
- The replica is a divider of R' units from the STEP driver to VSSA and, through an enable
  switch, to VDDA (base VDDA/8, swing VDDA/4), with copies of S_top and S_bot in its path,
  rather than a replica returned to a ladder tap. A tap would carry up to 14 uA and move the
  thresholds during the ramp. The start comparator sits 1/8 of the swing above the base, and
  the three thresholds 7/8 x m/4 above it, so the times between crossings stay
  tau' ln(4/(4-m)). The divider draws 8.9 uA at tt, which the current budget did not list.
- The tap matrix's row switches are at the minimum width. A row change still needs about
  180 ns to settle to 0.01 mV with the real string, against the 60 ns target
  (``doc/failures/katri_tapsel-row-change-settling.md``). The fine bench therefore runs the real
  string and matrix (R2).
- katri_bias hands every amplifier and comparator 4 uA, sunk out of the consumer's own pfet
  diode, and IBIAS is high impedance with EN low.
- A restart past cycle 8 of an update hands H back to the capacitor that held it before the
  first write (or to the clamp, before the first swap after a release) until its own cycle 8,
  where the plan had TRK take H at once. The string buffer answers the new taps with a dip of
  over 100 mV below both codes, which H then followed
  (``doc/failures/katri_seq-restart-track-dip.md``).
- TRK's dummy on H closes only while no driver holds H (the NOR of the gates of TRK,
  S_outA and S_outB), where the plan drove it as TRK's complement. An update swap then releases
  the same charge onto H as a refresh swap, which cut hold at ff_hot from 0.63 to 0.12 LSB on
  the schematic (``doc/failures/katri_core-update-swap-step.md``).
- The core's logic is three times the minimum width (1.95/0.15 n, 3.9/0.15 p, stacks twice
  that), because each drawn gate net carries 75 to 175 fF of wire and the minimum drivers let
  TRK take 1 ns to open, which moved its charge split. TRK's dummy is then 0.46 um rather than
  half of TRK, and the dummies on the plate side of S_top are half of S_top. The float step
  when TRK opens still depends on the level of H by about 1 mV over the range
  (``doc/failures/katri_core-h-float-step.md``).
- katri_cmp has a pfet_01v8 input pair (20/0.5, four fingers) and three resistor-loaded stages,
  and draws 29.5 uA where the plan had a pfet_01v8_lvt pair and 12 uA. Its offset is 2.8 mV
  sigma against 17 mV for the first cut, which the plan's 3 mV budget needed. It adds 75 fF to
  D, so the trims on C_A and C_B grew from 107 to 178 fF (``doc/failures/katri_cmp-offset.md``).
- On an update to a lower code with m = 3, VOUT follows V_REF(n), 3 LSB under the new level,
  which is 1 LSB outside the update band before any injection. The held level's offset from
  S_top's injection keeps the update band within its 2 LSB, and the same offset is what
  wake_overshoot sees at code 0.
- The output buffer's Miller capacitor is 1.73 pF, so that its first stage slews before its
  class-A output stage does and no step overshoots. The planted fault that halves it is caught
  by the own row ``obuf_overshoot``, since the phase margin with half of it (60.7 deg at
  ff_hot) no longer fails ``stab_obuf``.
- The start tap of katri_ladder sits at 11 of 64 units, half a unit over the first cut's 10.5,
  which is the shortening k_s that the plan leaves to the drawn core, because its bottom plates carry
  more parasitic than the schematic did and the first fine step stayed 0.2 LSB long. The three
  thresholds keep their places, so every pulse ends sooner by the same time
  (``doc/failures/katri_ladder-start-tap-prestep.md``).
- The sequencer counts READY's 11 cycles from the first closing of S_out rather than 12 from
  the first swap, so a restart in cycle 31 of the first conversion leaves READY low while H is
  still clamped (``doc/failures/katri_seq-ready-after-restart.md``).
