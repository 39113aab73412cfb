# Katri: 10-bit voltage DAC for a core's supply reference

Katri is a 10-bit voltage DAC IP on SKY130 (sky130A) that sets the supply reference of one
processor core in a voltage-scaling loop. VOUT is 0.25 V + code x 0.977 mV (0.25 V to 1.249 V)
into 5 pF. It runs from a 1.8 V analog and a 1.8 V digital supply and a 16 MHz clock, stays
live while its core is powered, and is valid again within 4 us of a power-down release.

| Figure | Value | Condition |
|---|---|---|
| Resolution | 10 bits, 0.977 mV at VOUT | VREFL 0.125 V, VREFH 0.625 V |
| Output range | 0.25 V to 1.249 V | 5 pF load |
| Full-scale settling to 0.5 LSB | 2.21 us at most | from the update strobe, every corner |
| Wake to 1 LSB | 2.60 us at most | from power-down release, every corner |
| Fine steps | within 0.15 LSB of a quarter coarse step | the fine bench's 16 coarse codes (0, 15, 40, 63, 80, 111, 127, 128, 150, 175, 191, 200, 223, 240, 250, 254), every corner; at row crossings outside them the first step can be longer, over 0.15 LSB at coarse 159 and 239 (whole-circuit runs with the core extracted, outside CI) |
| DNL, INL | DNL 0.340 LSB, INL 0.660 LSB (mean + 3 sigma) | model, 30 mismatch samples, worst corner (ff_hot) |
| Active current | 268.3 uA | tt, 1.8 V, 27 C, string included |
| Area of the drawn core | 0.246 mm2 | katri_core only, its layout in the run of c0f301a |

Every figure on this page names the run that made it and whether it comes from the schematic,
the extracted core or the model. Unless a row says otherwise, the figures come from the
clean-clone CI run of commit c0f301a, in which katri_core was simulated from its extracted
layout (capacitance only) and every other block from its schematic. That run ended in SIGNOFF
OPEN: every row that it missed is on the project's pending list and named below.

## How it works

A 256-segment res_high_po string between VREFL and VREFH and a 16 x 16 tap matrix give the
coarse level V_REF(n) of a code k = 4n + m. The string buffer (unity gain) precharges an
interpolation capacitor to V_REF(n) through the resistor R. The tap matrix then steps to
V_REF(n+1), and the capacitor charges through R for t_m = tau' ln(4/(4-m)), which a replica
R'C' measures out with four comparators. The capacitor therefore moves by m/4 of a coarse step,
and the fine steps follow the ratio of R'C' to RC, not its absolute value. Two capacitors take
turns: one holds the code for the output buffer (gain 2) while the other converts, and they
swap 2 us after every update and every 8 us to refresh the held code.

```
VREFH ─┐ 256 x Ru, taps t0..t256                   katri_core (drawn)
       ├──► katri_tapsel ── VA ─► katri_sbuf ─ VB ─ R ─ X ─┬─ S_topA ─ C_A ─ S_botA ─ VSSA
VREFL ─┘ katri_string  ▲ row[16:0], col[15:0]       │       └─ S_topB ─ C_B ─ S_botB ─ VSSA
                       │                            └─ TRK ─┐   S_outA, S_outB
CLK RST_N PD ─► katri_seq ─ phases, arm, step ──┐            ▼        ▼
UPD D[9:0]                                      │            H ─► katri_obuf (x2) ─ VOUT ─ 5 pF
                                                │            └─ clamp to VSSA (HCLR) in power-down
                                                ▼
               katri_pulsegen: katri_ladder, 4 x katri_cmp (start, m = 1, 2, 3), katri_plogic
               replica in katri_core: STEP ─ driver ─ R' ─ D ─ C'; D feeds the comparators
IBIAS 10 uA ─► katri_bias ─► every amplifier and comparator
```

An update is taken at the rising CLK edge where UPD is 1. VOUT holds the old code for 8 cycles,
then follows the new coarse level through the tracking switch TRK, and reaches the new code at
the swap, 32 cycles (2 us) after the strobe. During an update VOUT stays within the band from
its old to its new value, widened by 2 LSB on each side, so the regulator that follows sees no
swing toward an older code. A write of the code already held starts nothing, and a write during
a conversion restarts it.

PD = 1 turns off every analog block and the bias, pulls VOUT low and holds H at VSSA. The
sequencer keeps the code and takes any update written in power-down. After the release the
first conversion tracks like an update and swaps at cycle 40 (2.5 us).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.71 to 1.89 V | analog supply and ground, always on |
| VDDD, VSSD | supply | same as VDDA | sequencer supply, always on, so the code survives power-down |
| VREFL, VREFH | input | 0.125 V, 0.625 V | string ends |
| IBIAS | input | 10 uA into the pin | bias reference, high impedance in power-down |
| CLK | input | 16 MHz | sequencer clock |
| RST_N | input | 1.8 V logic | asynchronous reset, synchronous release |
| PD | input | 1.8 V logic | 1 while the core's rail is gated |
| UPD, D[9:0] | input | 1.8 V logic | D is taken at the rising CLK edge where UPD is 1 |
| VOUT | output | 0.25 to 1.249 V | drives 5 pF, pulled low in power-down |
| READY | output | 1.8 V logic | 1 from 12 cycles after the first swap following reset or wake-up |

## Electrical characteristics

Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 100 C) and ff_hot
(1.89 V, 100 C), with the kit's matching resistor and capacitor corners. Hold runs at 100 C, so
at ss_cold it equals ss_hot.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Netlist |
|---|---|---|---|---|---|---|
| Fine step against a quarter coarse step, parts 1 to 4 (largest) | 0.35 LSB | 0.148 | 0.138 | 0.115 | 0.137 | extracted core, chain's conversion windows |
| DNL, mean + 3 sigma of 30 samples | 0.5 LSB | 0.333 | 0.313 | 0.284 | 0.340 | model |
| INL after endpoint correction, mean + 3 sigma of 30 samples | 1.5 LSB | 0.622 | 0.611 | 0.593 | 0.660 | model |
| DNL without mismatch | 0.27 LSB | 0.187 | 0.164 | 0.138 | 0.203 | model |
| Model against the core-level chain, parts 1 to 4 (largest) | 0.1 LSB | 0.092 | 0.067 | 0.062 | 0.108 | model, extracted core (missed at ff_hot part 1) |
| Full-scale settling to 0.5 LSB | 2.5 us | 2.16 | 2.16 | 2.21 | 2.16 | extracted core |
| Held code across three refresh swaps, 100 C | 0.5 LSB | 0.193 | | 0.210 | 0.274 | extracted core |
| Held code 0 and 1023, 100 C | 0.5 LSB | | | | 0.259, 0.366 | extracted core |
| Wake to 1 LSB after power-down release | 4 us | 2.56 | 1.77 | 2.53 | 2.60 | extracted core |
| Overshoot past the final value, largest of the wake bench's wakes to code 0: power-up, and code 0 written 1 or 8 cycles after a power-down release | 2 LSB | 1.65 | 0.74 | 1.12 | 2.43 | extracted core (missed at ff_hot, and by more on a wake to code 0 written during power-down) |
| Excursion outside the old-to-new band during an update | 2 LSB | 1.51 | 1.63 | 1.73 | 1.35 | extracted core |
| Largest code error of the function run | 1.5 LSB | 0.178 | 0.240 | 0.119 | 0.166 | extracted core |
| Offset at code 0, untrimmed | reported | -0.23 mV | +0.01 mV | -0.20 mV | -0.99 mV | extracted core |
| Gain | reported | 0.9760 mV | 0.9759 mV | 0.9761 mV | 0.9761 mV | extracted core |
| Phase margin, string buffer, output buffer | 60 deg | 78.3, 79.2 | 96.0, 80.5 | 82.4, 80.7 | 64.4, 77.3 | schematic |
| Output noise, 1 kHz to 10 MHz, estimate | 0.15 LSB (stretch) | 0.274 | 0.221 | 0.296 | 0.341 | schematic (missed) |

The sequencer routes in the stock OpenROAD flow (sky130hd, 16 MHz, slow and fast corners, 5 %
derate) with no violation, 30.8 ns of setup and 0.086 ns of hold slack.

## Power

| Mode | Current | Condition |
|---|---|---|
| Active, VDDA + VDDD + references + IBIAS | 268.3 uA | tt, 1.8 V, 27 C, over one refresh period (current bench, sequencer as gates) |
| Active, VDDD alone | 7.2 uA | same run, sequencer on the kit's cell netlists without layout capacitance |
| Power-down | 10.9 uA, a lower bound | same run, string current included |

In power-down the string keeps drawing from VREFH, since its references belong to the
processor, and the sequencer keeps its clock and its code on VDDD (5.3 uA). Every analog
block and IBIAS are off. The VDDD figures, in both modes, come from the sequencer's gates on
the kit's standard-cell netlists (sky130_fd_sc_hd.spice), which carry no layout capacitance,
so they understate the sequencer's VDDD current and the power-down figure is a lower bound.
The active total holds the same VDDD figure.

## Curves

Fine steps at the 16 coarse codes of the fine bench, on the core-level chain's conversion
windows with the core extracted, every corner (clean-clone run of c0f301a):

![fine steps](datasheet_fine.png)

Full-scale steps into 5 pF, and their settling (settle bench):

![full-scale step](datasheet_step.png)

Wake-up after a power-down release (wake bench). In the right-hand case, code 0 written 8 cycles
after the release, VOUT passes its final value by 2.43 LSB at ff_hot, as it does with code 0
written 1 cycle after the release (the power-up to code 0 gives 2.36 LSB; per-case figures from
the clean-clone run of d27a821, whose wake rows match those of c0f301a):

![wake-up](datasheet_wake.png)

A held code across three refresh swaps at 100 C (hold, hold_m0 and hold_m3 benches):

![held code](datasheet_hold.png)

DNL and INL of the model over all codes at ff_hot, the 30 samples of the clean-clone run of
c0f301a, with the nominal run (doc/model.md):

![model DNL and INL](model_mc.png)

The drawn core, katri_core (0.246 mm2): the common-centroid array of C_A, C_B and C' with its
ring of dummies, the row of R and R' units, and the switches and their drivers.

![katri_core](katri_core.png)

## Not verified

What the runs above do not show, or show as missed:

- Only katri_core is drawn. Every other block is simulated from its schematic with estimated
  wire loads, and no layout of the whole IP, its supply network or its pins exists.
- DNL and INL come from the model over 30 mismatch samples at each corner, not from
  transistor runs of all 1024 codes. The model's fine steps follow the core-level chain within
  0.1 LSB at every part and corner but ff_hot part 1, where they miss by 0.108 LSB at the row
  codes 15 and 63 (agree, doc/failures/agree-model-error.md).
- fine and agree run the core-level chain's conversion windows at reltol 1e-4 and a 2 ns
  largest step, where every held level lies within 7 uV and every fine step within 0.023 LSB of
  a run at reltol 1e-5 and 0.25 ns (ff_hot part 2 at 2 ns, tt part 1 at 1 and 4 ns,
  doc/agree.md). The windows were
  last checked against the full-length chain at the default reltol of 1e-3 (within 0.022 LSB).
- The other whole-circuit benches run at ngspice's default reltol of 1e-3, at which the chain's
  held levels lay up to 100 uV (0.2 LSB) off, and hold moved by up to 0.28 LSB with the largest
  step. Their figures have not been checked against a tighter run.
- With code 0 written 1 or 8 cycles after a power-down release, VOUT passes its final value by
  2.43 LSB at ff_hot, against the 2 LSB that the regulator was given (wake_overshoot). A wake to
  code 0 written during power-down, which no bench runs, passes it by more.
- Comparator offsets move the pulse widths by up to 9.1 ns over 30 samples at tt, against a
  1.5 ns target (pulse_match); their effect on DNL is in the model's mismatch figures.
- Output noise is an estimate from .noise plus kT/C, since ngspice has no periodic noise
  analysis: 0.22 to 0.34 LSB rms from 1 kHz to 10 MHz, over the 0.15 LSB stretch target,
  mostly from the output buffer (doc/noise.md).
- Offsets are untrimmed. Over 30 samples at tt VOUT at code 0 spreads from -27.5 to +22.7 mV,
  set mostly by the output buffer's first-stage load (doc/mismatch.md).
- Mismatch of the whole circuit, ESD, antenna rules, electromigration and aging were not run.
- The crossings of process, supply, temperature and passives were run on each block's
  shortest bench, not on the whole circuit, and katri_tapsel has no block bench
  (doc/crossings.md).
