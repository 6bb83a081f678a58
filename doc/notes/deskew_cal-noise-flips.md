# deskew_cal: flips found in noise

The logic bench's dead_lane case ended in FAIL with reason ALIGN on its first run. The dead bit
had been trained, and at the kept setting it counted as held, so the setting moved for every bit.

## Cause

deskew_cal took a sampler's flip code as the number of codes that read what code 0 reads, valid
whenever code 0 and code 31 read differently. A sampler on a line with no transitions reads input
noise at its trimmed threshold, so its 64-sample majority is a coin toss at every code. Code 0 and
code 31 then differ half the time, and the count lands near 16, well inside codes 2 to 29.

## Fix

A flip also needs a sweep along which the majority changes at most three times (MaxChanges in
deskew_cal.sv). A real edge changes it once, or up to three times where noise straddles the
crossing for a code or two. Noise on a dead line changes it about 15 times over 31 steps. The
model's flip codes (model/decision.py, flip_code) apply the same limit, so the two stay alike.

The same case then showed that a dead line still sees its neighbours' crosstalk, which the limit
does not reject (doc/notes/deskew_cal-dead-lane.md).
