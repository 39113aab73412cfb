# Output noise

Noise reaches VOUT along two paths. During a conversion the string, the tap matrix and
katri_sbuf drive C_X through R, and the voltage across C_X is frozen when S_bot opens, so
their noise, filtered by R and C_X, is held on H as a fixed error until the next refresh. The
sampling adds the kT/C of the 4 pF hold capacitor. katri_obuf then adds its own noise
continuously, at VOUT, while it buffers H with a gain of 2.

ngspice has no periodic noise analysis, so the figure is an estimate from .noise at one held
level. The stretch row asks for at most 0.15 LSB rms (147 uV) from 1 kHz to 10 MHz at VOUT.

## How the figure is made

The noise bench (`benches/noise.py`, a command bench in signoff/katri.toml) writes one deck
and runs two .noise analyses on it, at code 512 (tap 128, V_REF = 0.375 V, VOUT about 0.75 V).
The middle of the string is where its source resistance is highest.

- Conversion path: katri_string through katri_tapsel (row 8 and column 0 closed), katri_sbuf,
  R as the five res_high_po units of katri_core, S_top, C_X as its four MIM units and trim
  unit, and S_bot, all with the core's sizes. The output is the voltage across C_X (top plate
  to bottom plate), integrated from 1 kHz to 1 GHz, far above the RC corner of about 1.8 MHz.
- Hold path: C_Y holds H through S_out, with its bottom plate on S_bot, and katri_obuf drives
  5 pF. A 1 GOhm resistor without noise (`noisy=0`) sets the DC level of C_Y. The output is
  VOUT, integrated from 1 kHz to 10 MHz.
- Both paths share one katri_bias. VREFH and VREFL come through 50 Ohm without noise, because
  the noise of the reference pins belongs to their sources.

We combine the parts as powers, on the assumption that they are independent:

- The held part is the variance across C_X from the string, the tap matrix, katri_sbuf and
  the bias, plus kT/C at the corner's temperature, times the square of the buffer's gain. The
  gain is measured in the same deck from a DC step of 2 mV on the held level (1.996).
- The .noise of R, S_top and S_bot is left out of the sum, because kT/C already stands for it.
  The bench prints it as rc_uv and fails if it is more than 25 % away from kT/C, which also
  shows that the analysis did run on the RC.
- A held level that changes at every swap, 8 us apart, spreads its power from DC to about
  125 kHz, with under 2 % of it below 1 kHz. We count all of its variance in the band, which
  overstates it by that much. Noise below 1 kHz at C_X stays below 1 kHz at VOUT and is left
  out.
- katri_obuf's own noise, S_out's included, is taken at VOUT in the band.

## Solver

KLU has no noise analysis in ngspice 45 ("Noise simulation is not (yet) supported with
'option KLU'", and no noise plot is written). The [spice] options of katri.toml set klu for
every run, so the deck sets `.option sparse` after the header, and ngspice then reports
"Using SPARSE 1.3 as Direct Linear Solver". The bench fails when a total is zero, negative or
not a number, when the devices' contributions do not add up to the total within 1 %, when the
gain is not near 2, or when the poly resistors contribute nothing.

## Results

Runs of `signoff sim signoff/katri.toml noise --corner CORNER` at commit 34c6791, all blocks
from their schematics. Figures are rms at VOUT in uV.

| Part | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| katri_string, sampled | 55.4 | 46.1 | 57.9 | 66.2 |
| katri_tapsel, sampled | 25.6 | 22.2 | 31.7 | 30.8 |
| katri_sbuf, sampled | 117.6 | 82.8 | 121.1 | 168.4 |
| katri_bias, both paths | 37.7 | 29.5 | 43.3 | 47.7 |
| kT/C of 4 pF | 64.2 | 56.6 | 71.6 | 71.6 |
| R, S_top and S_bot from .noise (check only) | 62.2 | 51.7 | 65.4 | 73.6 |
| katri_obuf with S_out and C_Y's S_bot | 220.8 | 182.0 | 240.1 | 264.8 |
| Total | 268.0 | 216.1 | 289.3 | 333.5 |
| Total in LSB (out_lsb) | 0.274 | 0.221 | 0.296 | 0.341 |
| Poly resistors' share of the .noise power | 23.9 % | 29.7 % | 23.4 % | 19.2 % |

The stretch row is missed at every corner, by up to 0.19 LSB at ff_hot. The budget in
architecture.md gave 70 uV to katri_obuf and 67 uV to the sampled string and sbuf. The
measured obuf figure is three times that. Its first-stage nMOS loads (M6 and M7) give 119 uV
each at tt, and its feedback divider (R2 and R3) 69 uV each. In the
sampled path katri_sbuf's loads M6 and M7 come first with about 30 uV each before the gain. The
poly resistors are the string, R, the feedback divider and the compensation resistors of
both buffers, and the divider makes more than half of their share.

## What is not covered

- The fine step of a conversion, where C_X charges through R for t_m from V_REF(n+1), is not
  simulated. Its noise would add to the held part in a similar way.
- The RC is rebuilt from the kit's devices with the core's sizes, not taken from the extracted
  core, so its wire capacitance is missing.
- Bias noise reaches both paths from the same devices and is added as if independent.
- One level only, at the middle of the string. The string's part is smaller toward its ends.
