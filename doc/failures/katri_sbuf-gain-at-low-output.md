# katri_sbuf: loop gain lost at 0.125 V

## Case

The first string buffer was a two-stage Miller amplifier whose second stage was an
nfet_01v8_lvt common source with a pfet current source. Its loop gain was 82 dB at 0.375 V
but fell to 45 dB at 0.125 V at tt and to 27 dB at ff_hot. The follower error moved by
1.6 mV across the input range at ff_hot.

## Cause

At 0.125 V out, the output nfet carries the full second-stage current with only 0.125 V
across it and sits in triode. Wider devices in deeper weak inversion gained back less than
20 dB and loaded the first stage with over 1 pF of gate.

## Fix

The gain stage now drives an nfet_01v8_lvt source follower, so the high-impedance node sits
above 0.5 V at every output level. A 28 uA nfet sink below the follower carries the
precharge current. The follower error varies by less than 0.03 mV over 0.125 V to 0.625 V
at tt, ss_cold and ff_hot.
