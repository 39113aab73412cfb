# fine part 1 read its first level from the wake conversion

**Case.** Part 1 of the fine bench starts at code 0, which is the reset code. Its first write
therefore started nothing, and the level of code 0 was the wake conversion's, read 24 cycles
after its swap, where every other level comes from an update. That level is also the one most
sensitive to the integration: the agree chain, which has no XSPICE device and so keeps trtol 7,
put it 80 uV (0.16 LSB) away from the whole circuit's (doc/agree.md).

**Cause.** The schedule's first write was meant to restart the wake conversion, and a write of
the code already held starts nothing.

**Fix.** Every part now begins with an opening write two coarse steps above its first coarse code,
so the first coarse code converts through an update (benches/stimulus.py). Each run is 2.1 us
longer. A test checks that every fine level comes from an update, except where a coarse code's
m = 4 is the next one's m = 0 (512 at coarse codes 127 and 128), which reads one conversion twice.
