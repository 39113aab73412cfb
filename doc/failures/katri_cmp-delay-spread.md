# katri_cmp: delay depends on the ramp rate

## Case

The first comparator had two pfet_01v8_lvt preamplifiers with diode loads and cross-coupled
loads at 0.6 of the diode, followed by a mirrored output stage. At tt, with INN at 0.45 V and
INP ramping through it, the delay was 15.5 ns at 1.6 mV/ns and 12.2 ns at 10 mV/ns, a spread
of 3.3 ns against a target of 1 ns.

## Cause

The output node is a high-impedance node that sits at a rail before the crossing. After the
crossing it charges with a current that grows with the preamplifier output, so the slow ramp
needs many more nanoseconds to reach the inverter threshold. Strong cross-coupling raised the
gain but slowed recovery of the preamplifiers from their overdriven state.

## Fix

Four preamplifier stages of 2 uA each, with cross-coupled loads at 0.45 of the diode, so that
no stage clips and each recovers quickly. The overall gain ahead of the output node is large
enough that the node slews at nearly full current soon after the crossing. The spread is now
below 0.4 ns at tt, ss_cold, ss_hot and ff_hot for common modes of 0.25 V and 0.65 V
(benches/cmp.sp).
