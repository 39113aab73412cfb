# katri_tapsel: a row change settles in 180 ns, not 60 ns

**Case.** Tap 127 to tap 128 at tt, the real 93 kOhm string behind the matrix, 100 fF on VA.
VA reaches 0.01 mV of its final value after 179.5 ns (213 ns at ss_cold, 145 ns at ff_hot).
With each tap modelled as a 22 kOhm Thevenin source the same step takes 22 ns. A step within
one row (tap 128 to 129) takes 85 ns.

**Cause.** On a row change all 16 column lines move to taps 16 segments away, about 31 mV, and
the charge they exchange with the string disturbs the taps by up to 17 mV. The string's own
capacitance gives it a time constant of about 30 ns, so the taps take about 200 ns to recover.
Larger switches put more charge on the string and are slower (W 1 um: 210 ns).

**Fix.** Row switches at the minimum width (W 0.42 um). The 60 ns target is not met by the
matrix alone. The fine bench runs the real string and matrix at row-boundary codes, so the
residual at cycle 26 shows in fine.err_lsb; a later wait before STEP, or a matrix that keeps
the unselected column lines off the string, is the next step if that figure needs it.
