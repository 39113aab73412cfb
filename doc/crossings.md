# Corner crossings of the blocks

The locked corners pair slow transistors with high passives and low supply, and fast
transistors with low passives and high supply. The specification's ranges also allow the
crossings between them, and every block's shortest bench is run once at each of them, outside
CI, by `make crossings`. Its configuration is benches/crossings.toml, which restates the block
rows of signoff/katri.toml at their own limits. It sits in benches/ and not in signoff/,
because CI runs every configuration in signoff/.

| Crossing | Process | VDDA | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_nom (slow and cold) | ss | 1.71 V | -40 C | nominal |
| ff_hot_low (fast and hot at low supply) | ff | 1.71 V | 100 C | low |
| ss_rc_low (slow transistors, fastest RC) | ss | 1.71 V | -40 C | low |
| ff_rc_high (fast transistors, slowest RC) | ff | 1.89 V | 100 C | high |

## Results

All figures are from the schematic, made by one `make crossings` (`signoff run -j 2
benches/crossings.toml`) on commit eff8e54, with the comparator of resistor-loaded stages and
the core's wider logic, which ended in SIGNOFF PASS. No mismatch is applied. The core's
schematic carries no wire capacitance (the drawn core is extracted only in
signoff/katri.toml), so tau'/tau reads lower here than on the extracted core.

| Block | Bench | Figure | Limit | ss_cold_nom | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| katri_sbuf | stability | sbuf_pm_deg | at least 60 | 85.3 | 64.3 | 73.0 | 85.1 |
| katri_obuf | stability | obuf_pm_deg | at least 60 | 78.5 | 77.4 | 76.2 | 81.2 |
| katri_obuf | obuf_step | overshoot_lsb | at most 1 | 0.001 | 0.001 | 0.38 | 0.00 |
| katri_sbuf, katri_obuf | offset | vout_offset_mv (stretch) | within 0.977 | -0.03 | -0.36 | -0.04 | -0.32 |
| katri_cmp | cmp | delay_spread_ns | within 1 | 0.40 | -0.08 | 0.61 | 0.25 |
| katri_ladder | ladder | tap_err_pct | at most 0.2 | 0.018 | 0.024 | 0.021 | 0.017 |
| katri_pulsegen | pulsegen | width_err_ns | at most 1.5 | 1.15 | 0.91 | 0.94 | 0.66 |
| katri_core | core_tau | ratio_a_err_pct | within 3 | -0.57 | -0.75 | -0.42 | -1.03 |
| katri_core | core_tau | ratio_b_err_pct | within 3 | -0.57 | -0.75 | -0.42 | -1.04 |
| katri_string | string | seg_sigma_pct | at most 0.5 | 0.00 | 0.00 | 0.00 | 0.00 |

Every block works and meets its row at every crossing, so no block was changed for them. The
figures that no row judges come from the first `make crossings`, on commit 3faf3d5, with the
previous comparator and before the core's estimated wire loads came out of its schematic:

| Figure | ss_cold_nom | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| comparator delay at 1.6 mV/ns (ns) | 14.0 | 14.6 | 14.0 | 14.3 |
| tau with C_A (ns) | 96.2 | 79.5 | 73.5 | 131.5 |
| replica tau' (ns) | 94.9 | 78.4 | 72.4 | 129.8 |
| pulse width for m = 3 (ns) | 128.6 | 106.7 | 98.2 | 176.6 |
| string resistance (kOhm) | 90.7 | 82.8 | 77.6 | 110.0 |

The cmp bench has no passives, so ss_rc_low repeats ss_cold_nom there.

## Locked corners

For comparison, the three block rows that were held at tt now run at every locked corner in
signoff/katri.toml. These figures are from `signoff sim signoff/katri.toml BENCH --corner C`
on the work tree of commit 3dc3100 (schematic, with the core's estimated wire loads). The
whole run in the README has them on the extracted core.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| cmp_delay_spread (ns) | within 1 | 0.04 | -0.37 | -0.10 | 0.39 |
| pulse_width (ns) | at most 1.5 | 0.66 | 0.60 | 1.36 | 0.68 |
| nhold_spread (LSB) | at most 0.1 | 0.012 | 0.005 | 0.010 | 0.022 |

## Notes

- ff_rc_high comes close to ss_hot, the slowest locked corner: a replica time constant of
  129.8 ns against 131.2 ns, and a pulse error of 1.06 ns against 1.36 ns. Its m = 3 pulse of
  177 ns still ends well inside the four cycles (250 ns) between arm and the opening of S_top.
- ff_hot_low gives the lowest sbuf phase margin, 65.6 deg.
- The string's resistance leaves the 80 to 100 kOhm of the architecture at ss_rc_low
  (77.6 kOhm) and ff_rc_high (110 kOhm). No row judges it. It moves the string current and
  the string's Thevenin resistance at the tap matrix, which only the whole-circuit benches see.
- katri_tapsel has no block bench and katri_bias none of its own. The bias feeds every bench
  above, and the tap matrix is open at the crossings.
- The whole-circuit benches were not run at the crossings.
