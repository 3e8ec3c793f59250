# p1 fell at count 1

**Seen.** In the first phase-generator run.

**Cause.** One flop of the phase request register was fed the wrong polarity of its decode.

**Fix.** It takes the inverted decode. The phase requests come straight from flops, so the
3 to 4 and 7 to 0 count changes cannot glitch a phase.
