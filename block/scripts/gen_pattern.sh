#!/bin/bash
# gen_pattern.sh [CYCLES] -- the block test pattern (tests/cases/block_sr320_pattern.txt).
# One line per clock cycle: D[15]..D[0].  Chain c takes the bits of a 16-bit
# Fibonacci LFSR (taps 16 14 13 11) started from seed 0xACE1 xor (c * 0x1F35 mod 2^16) and
# advanced c+1 steps per cycle, so no two chains carry the same sequence; cycles
# 8-11 force runs of ones on even chains and zeros on odd ones (long holds).
n=${1:-48}
awk -v n="$n" 'function bit(s, k) { return int(s / 2^k) % 2 }
function step(s,  b) { b = (bit(s,0) + bit(s,2) + bit(s,3) + bit(s,5)) % 2; return int(s / 2) + b * 32768 }
BEGIN {
  print "// block_sr320 pattern: one line per cycle, D[15]..D[0] (block/scripts/gen_pattern.sh " n ")"
  for (c = 0; c < 16; c++) { a = 44257; m = (c * 7989) % 65536; x = 0
    for (k = 0; k < 16; k++) x += ((bit(a,k) + bit(m,k)) % 2) * 2^k
    st[c] = x }
  for (i = 0; i < n; i++) {
    line = ""
    for (c = 15; c >= 0; c--) {
      for (k = 0; k <= c; k++) st[c] = step(st[c])
      b = st[c] % 2
      if (i >= 8 && i < 12) b = (c % 2 == 0)
      line = line b
    }
    print line
  }
}'
